* Keyed pattern of the model comparison: one long one after the bias has woken
.param tramp=20n key_on=250n key_off=550n key_stop=650n
