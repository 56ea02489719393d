* rx_slicer aperture: the decision at the second clock edge against the time the data crosses ref

* corner and cells, stop time, the clock and the data sources of one search step, written into the run
* folder by model.characterise
.include aperture_cells.spice
.include aperture_params.spice
.include aperture_stimulus.spice

Vvdd vdd 0 {vdd}

* Six slicers take the three overdrives in both directions side by side. Each data source swings from
* 300 mV beyond ref to the overdrive in 80 ps, crossing ref at its trial's time after the second edge.
* in and ref see the same 100 Ohm as in the decision testbench.

* rising data, the eye edge's overdrive
Xckbuf0 ck0 ckin vdd 0 sg13g2_buf_4
Rin0 ins0 in0 100
Vref0 refs0 0 {vdd / 2}
Rref0 refs0 ref0 100
Xdut0 in0 ref0 ck0 q0 qb0 vdd 0 rx_slicer
Xlq0 lq0 q0 vdd 0 sg13g2_inv_2
Xlqb0 lqb0 qb0 vdd 0 sg13g2_inv_2

* falling data, the eye edge's overdrive
Xckbuf1 ck1 ckin vdd 0 sg13g2_buf_4
Rin1 ins1 in1 100
Vref1 refs1 0 {vdd / 2}
Rref1 refs1 ref1 100
Xdut1 in1 ref1 ck1 q1 qb1 vdd 0 rx_slicer
Xlq1 lq1 q1 vdd 0 sg13g2_inv_2
Xlqb1 lqb1 qb1 vdd 0 sg13g2_inv_2

* rising data, 100 mV
Xckbuf2 ck2 ckin vdd 0 sg13g2_buf_4
Rin2 ins2 in2 100
Vref2 refs2 0 {vdd / 2}
Rref2 refs2 ref2 100
Xdut2 in2 ref2 ck2 q2 qb2 vdd 0 rx_slicer
Xlq2 lq2 q2 vdd 0 sg13g2_inv_2
Xlqb2 lqb2 qb2 vdd 0 sg13g2_inv_2

* falling data, 100 mV
Xckbuf3 ck3 ckin vdd 0 sg13g2_buf_4
Rin3 ins3 in3 100
Vref3 refs3 0 {vdd / 2}
Rref3 refs3 ref3 100
Xdut3 in3 ref3 ck3 q3 qb3 vdd 0 rx_slicer
Xlq3 lq3 q3 vdd 0 sg13g2_inv_2
Xlqb3 lqb3 qb3 vdd 0 sg13g2_inv_2

* rising data, 300 mV
Xckbuf4 ck4 ckin vdd 0 sg13g2_buf_4
Rin4 ins4 in4 100
Vref4 refs4 0 {vdd / 2}
Rref4 refs4 ref4 100
Xdut4 in4 ref4 ck4 q4 qb4 vdd 0 rx_slicer
Xlq4 lq4 q4 vdd 0 sg13g2_inv_2
Xlqb4 lqb4 qb4 vdd 0 sg13g2_inv_2

* falling data, 300 mV
Xckbuf5 ck5 ckin vdd 0 sg13g2_buf_4
Rin5 ins5 in5 100
Vref5 refs5 0 {vdd / 2}
Rref5 refs5 ref5 100
Xdut5 in5 ref5 ck5 q5 qb5 vdd 0 rx_slicer
Xlq5 lq5 q5 vdd 0 sg13g2_inv_2
Xlqb5 lqb5 qb5 vdd 0 sg13g2_inv_2

* A 10 ps largest step, against 5 ps, left every search decision at tt unchanged and moved one flip at ss
* by one search step (2.3 ps). The aperture and the sampling instant moved by under 0.3 ps at both.
.tran 1p {stop} 0 10p
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata aperture.data v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(ck0)
.endc
.end
