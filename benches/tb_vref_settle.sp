* kobus vref_dac: settling after a full-scale code step and kickback ripple, 36 slicers on vref

* corner, cells, step time and stop time of this run, written into the run folder by kobus.vref
.include vref_settle_cells.spice
.include vref_settle_params.spice

Vdd vdd 0 {supply}

* code register: every bit steps from code 0 to 63, through kit buffers
Vcode0 cs0 0 PWL(0 0 {step_up} 0 {step_up + 50p} {supply})
Vcode1 cs1 0 PWL(0 0 {step_up} 0 {step_up + 50p} {supply})
Vcode2 cs2 0 PWL(0 0 {step_up} 0 {step_up + 50p} {supply})
Vcode3 cs3 0 PWL(0 0 {step_up} 0 {step_up + 50p} {supply})
Vcode4 cs4 0 PWL(0 0 {step_up} 0 {step_up + 50p} {supply})
Vcode5 cs5 0 PWL(0 0 {step_up} 0 {step_up + 50p} {supply})
Xcode0 code0 cs0 vdd 0 sg13g2_buf_1
Xcode1 code1 cs1 vdd 0 sg13g2_buf_1
Xcode2 code2 cs2 vdd 0 sg13g2_buf_1
Xcode3 code3 cs3 vdd 0 sg13g2_buf_1
Xcode4 code4 cs4 vdd 0 sg13g2_buf_1
Xcode5 code5 cs5 vdd 0 sg13g2_buf_1
Xdac code0 code1 code2 code3 code4 code5 vref vdd 0 vref_dac

* slicer clocks at 1 GHz, even and odd phases from kit drivers
Vck cks 0 PULSE(0 {supply} 0.5n 50p 50p 450p 1n {clock_pulses})
Xckeven ck_even cks vdd 0 sg13g2_buf_16
Xckodd ck_odd cks vdd 0 sg13g2_inv_16

* data held at either rail behind 100 Ohm
Rhigh vdd in_high 100
Rlow in_low 0 100

* Each phase carries 18 slicers, half with a data 1 and half with a data 0. Slicers that share
* data and phase have identical waveforms, so each group is one instance with a multiplier.
Xslicer_even_high in_high vref ck_even q_even_high qb_even_high vdd 0 rx_slicer m=9
Xloadq_even_high lq_even_high q_even_high vdd 0 sg13g2_inv_2 m=9
Xloadqb_even_high lqb_even_high qb_even_high vdd 0 sg13g2_inv_2 m=9
Xslicer_even_low in_low vref ck_even q_even_low qb_even_low vdd 0 rx_slicer m=9
Xloadq_even_low lq_even_low q_even_low vdd 0 sg13g2_inv_2 m=9
Xloadqb_even_low lqb_even_low qb_even_low vdd 0 sg13g2_inv_2 m=9
Xslicer_odd_high in_high vref ck_odd q_odd_high qb_odd_high vdd 0 rx_slicer m=9
Xloadq_odd_high lq_odd_high q_odd_high vdd 0 sg13g2_inv_2 m=9
Xloadqb_odd_high lqb_odd_high qb_odd_high vdd 0 sg13g2_inv_2 m=9
Xslicer_odd_low in_low vref ck_odd q_odd_low qb_odd_low vdd 0 rx_slicer m=9
Xloadq_odd_low lq_odd_low q_odd_low vdd 0 sg13g2_inv_2 m=9
Xloadqb_odd_low lqb_odd_low qb_odd_low vdd 0 sg13g2_inv_2 m=9

* KLU, the trapezoidal method, and reltol and trtol about twice their defaults, as in the lane. At tt
* against the defaults this took 21 % fewer iterations, moved the settling by one clock period (99.1 to
* 98.1 ns) and the ripple from 4.19 to 4.12 mV.
.options klu method=trap reltol=2e-3 trtol=15
.tran 20p {stop}
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata vref_settle.txt v(vref) v(code5) v(ck_even)
.endc
.end
