* fcal's RTL in Icarus through d_cosim, with its input words and pin bridges

.func bit(value, index) {floor(value / pow(2, index)) - 2 * floor(value / pow(2, index + 1))}

* TARGET and WINDOW words, each a set of pins that may change once at {change}
.subckt word18 B17 B16 B15 B14 B13 B12 B11 B10 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 first=0 second=0 change=1
VB17 B17 0 pwl(0 {vdd*bit(first,17)} {change} {vdd*bit(first,17)} {change+1n} {vdd*bit(second,17)})
VB16 B16 0 pwl(0 {vdd*bit(first,16)} {change} {vdd*bit(first,16)} {change+1n} {vdd*bit(second,16)})
VB15 B15 0 pwl(0 {vdd*bit(first,15)} {change} {vdd*bit(first,15)} {change+1n} {vdd*bit(second,15)})
VB14 B14 0 pwl(0 {vdd*bit(first,14)} {change} {vdd*bit(first,14)} {change+1n} {vdd*bit(second,14)})
VB13 B13 0 pwl(0 {vdd*bit(first,13)} {change} {vdd*bit(first,13)} {change+1n} {vdd*bit(second,13)})
VB12 B12 0 pwl(0 {vdd*bit(first,12)} {change} {vdd*bit(first,12)} {change+1n} {vdd*bit(second,12)})
VB11 B11 0 pwl(0 {vdd*bit(first,11)} {change} {vdd*bit(first,11)} {change+1n} {vdd*bit(second,11)})
VB10 B10 0 pwl(0 {vdd*bit(first,10)} {change} {vdd*bit(first,10)} {change+1n} {vdd*bit(second,10)})
VB9 B9 0 pwl(0 {vdd*bit(first,9)} {change} {vdd*bit(first,9)} {change+1n} {vdd*bit(second,9)})
VB8 B8 0 pwl(0 {vdd*bit(first,8)} {change} {vdd*bit(first,8)} {change+1n} {vdd*bit(second,8)})
VB7 B7 0 pwl(0 {vdd*bit(first,7)} {change} {vdd*bit(first,7)} {change+1n} {vdd*bit(second,7)})
VB6 B6 0 pwl(0 {vdd*bit(first,6)} {change} {vdd*bit(first,6)} {change+1n} {vdd*bit(second,6)})
VB5 B5 0 pwl(0 {vdd*bit(first,5)} {change} {vdd*bit(first,5)} {change+1n} {vdd*bit(second,5)})
VB4 B4 0 pwl(0 {vdd*bit(first,4)} {change} {vdd*bit(first,4)} {change+1n} {vdd*bit(second,4)})
VB3 B3 0 pwl(0 {vdd*bit(first,3)} {change} {vdd*bit(first,3)} {change+1n} {vdd*bit(second,3)})
VB2 B2 0 pwl(0 {vdd*bit(first,2)} {change} {vdd*bit(first,2)} {change+1n} {vdd*bit(second,2)})
VB1 B1 0 pwl(0 {vdd*bit(first,1)} {change} {vdd*bit(first,1)} {change+1n} {vdd*bit(second,1)})
VB0 B0 0 pwl(0 {vdd*bit(first,0)} {change} {vdd*bit(first,0)} {change+1n} {vdd*bit(second,0)})
.ends

.subckt word4 B3 B2 B1 B0 first=0 second=0 change=1
VB3 B3 0 pwl(0 {vdd*bit(first,3)} {change} {vdd*bit(first,3)} {change+1n} {vdd*bit(second,3)})
VB2 B2 0 pwl(0 {vdd*bit(first,2)} {change} {vdd*bit(first,2)} {change+1n} {vdd*bit(second,2)})
VB1 B1 0 pwl(0 {vdd*bit(first,1)} {change} {vdd*bit(first,1)} {change+1n} {vdd*bit(second,1)})
VB0 B0 0 pwl(0 {vdd*bit(first,0)} {change} {vdd*bit(first,0)} {change+1n} {vdd*bit(second,0)})
.ends

* fcal's pins, through bridges at half the supply
* Both thresholds are equal, because a bridge reports U between them and Icarus takes 0 to x
* and x to 1 as two rising edges. XSPICE limits each Newton step of a bridge input to 0.1 V by
* default, so every DIV edge took some ten more iterations. The bridges only compare with a
* threshold, so the limit is lifted.
.options convabsstep=2 convstep=10
.model pin_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model pin_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
.model fcal_rtl d_cosim simulation="ivlng" sim_args=["fcal_pins"]

AIN [REFCLK RESET_N CAL TG17 TG16 TG15 TG14 TG13 TG12 TG11 TG10 TG9 TG8 TG7 TG6 TG5 TG4 TG3 TG2
+ TG1 TG0 W2 W1 W0 DIV TI3 TI2 TI1 TI0 DATA_IN PD_IN]
+ [d_refclk d_reset_n d_cal d_tg17 d_tg16 d_tg15 d_tg14 d_tg13 d_tg12 d_tg11 d_tg10 d_tg9 d_tg8
+ d_tg7 d_tg6 d_tg5 d_tg4 d_tg3 d_tg2 d_tg1 d_tg0 d_w2 d_w1 d_w0 d_div d_ti3 d_ti2 d_ti1 d_ti0
+ d_data_in d_pd_in] pin_in

AFCAL [d_refclk d_reset_n d_cal d_tg17 d_tg16 d_tg15 d_tg14 d_tg13 d_tg12 d_tg11 d_tg10 d_tg9
+ d_tg8 d_tg7 d_tg6 d_tg5 d_tg4 d_tg3 d_tg2 d_tg1 d_tg0 d_w2 d_w1 d_w0 d_div d_ti3 d_ti2 d_ti1
+ d_ti0 d_data_in d_pd_in]
+ [d_trim3 d_trim2 d_trim1 d_trim0 d_data d_pd d_cal_en d_busy d_done d_error] fcal_rtl

AOUT [d_trim3 d_trim2 d_trim1 d_trim0 d_data d_pd d_cal_en d_busy d_done d_error]
+ [TRIM3 TRIM2 TRIM1 TRIM0 DATA PD CAL_EN BUSY DONE ERROR] pin_out

XTARGET TG17 TG16 TG15 TG14 TG13 TG12 TG11 TG10 TG9 TG8 TG7 TG6 TG5 TG4 TG3 TG2 TG1 TG0 word18
+ first={target} second={target_next} change={target_change}
VW2 W2 0 {vdd*bit(window,2)}
VW1 W1 0 {vdd*bit(window,1)}
VW0 W0 0 {vdd*bit(window,0)}
XTRIM TI3 TI2 TI1 TI0 word4 first={trim_in} second={trim_in_next} change={trim_in_change}
