* rx_slicer decisions: clock to q, kickback, clock and input load and energy at three reference levels

* corner and cells, stop time, clock and data sources, written into the run folder by kobus.slicer
.include slicer_cells.spice
.include slicer_params.spice
.include slicer_stimulus.spice

Vdd vdd 0 {vdd}

* Each case has its own supply, a kit buffer on the clock and sense resistors on every input. in and
* ref see the same source resistance, because kickback through a larger resistance on in alone would
* shift the threshold by several mV during the decision. q and qb each drive one demux input, a kit
* inverter and 50 um of Metal2 at 0.1 fF/um.

* ref 29 %, 5 mV either side
Vsup0 sup0 0 {vdd}
Xckbuf0 ckd0 ckin vdd 0 sg13g2_buf_4
Rck0 ckd0 ck0 10
Rin0 ins0 in0 100
Vref0 refs0 0 {0.29 * vdd}
Rref0 refs0 ref0 100
Xdut0 in0 ref0 ck0 q0 qb0 sup0 0 rx_slicer
Xloadq0 lq0 q0 vdd 0 sg13g2_inv_2
Xloadqb0 lqb0 qb0 vdd 0 sg13g2_inv_2
Cwq0 q0 0 5f
Cwqb0 qb0 0 5f

* ref 29 %, 300 mV either side
Vsup1 sup1 0 {vdd}
Xckbuf1 ckd1 ckin vdd 0 sg13g2_buf_4
Rck1 ckd1 ck1 10
Rin1 ins1 in1 100
Vref1 refs1 0 {0.29 * vdd}
Rref1 refs1 ref1 100
Xdut1 in1 ref1 ck1 q1 qb1 sup1 0 rx_slicer
Xloadq1 lq1 q1 vdd 0 sg13g2_inv_2
Xloadqb1 lqb1 qb1 vdd 0 sg13g2_inv_2
Cwq1 q1 0 5f
Cwqb1 qb1 0 5f

* ref 50 %, 5 mV either side
Vsup2 sup2 0 {vdd}
Xckbuf2 ckd2 ckin vdd 0 sg13g2_buf_4
Rck2 ckd2 ck2 10
Rin2 ins2 in2 100
Vref2 refs2 0 {0.5 * vdd}
Rref2 refs2 ref2 100
Xdut2 in2 ref2 ck2 q2 qb2 sup2 0 rx_slicer
Xloadq2 lq2 q2 vdd 0 sg13g2_inv_2
Xloadqb2 lqb2 qb2 vdd 0 sg13g2_inv_2
Cwq2 q2 0 5f
Cwqb2 qb2 0 5f

* ref 50 %, 300 mV either side
Vsup3 sup3 0 {vdd}
Xckbuf3 ckd3 ckin vdd 0 sg13g2_buf_4
Rck3 ckd3 ck3 10
Rin3 ins3 in3 100
Vref3 refs3 0 {0.5 * vdd}
Rref3 refs3 ref3 100
Xdut3 in3 ref3 ck3 q3 qb3 sup3 0 rx_slicer
Xloadq3 lq3 q3 vdd 0 sg13g2_inv_2
Xloadqb3 lqb3 qb3 vdd 0 sg13g2_inv_2
Cwq3 q3 0 5f
Cwqb3 qb3 0 5f

* ref 71 %, 5 mV either side
Vsup4 sup4 0 {vdd}
Xckbuf4 ckd4 ckin vdd 0 sg13g2_buf_4
Rck4 ckd4 ck4 10
Rin4 ins4 in4 100
Vref4 refs4 0 {0.71 * vdd}
Rref4 refs4 ref4 100
Xdut4 in4 ref4 ck4 q4 qb4 sup4 0 rx_slicer
Xloadq4 lq4 q4 vdd 0 sg13g2_inv_2
Xloadqb4 lqb4 qb4 vdd 0 sg13g2_inv_2
Cwq4 q4 0 5f
Cwqb4 qb4 0 5f

* ref 71 %, 300 mV either side
Vsup5 sup5 0 {vdd}
Xckbuf5 ckd5 ckin vdd 0 sg13g2_buf_4
Rck5 ckd5 ck5 10
Rin5 ins5 in5 100
Vref5 refs5 0 {0.71 * vdd}
Rref5 refs5 ref5 100
Xdut5 in5 ref5 ck5 q5 qb5 sup5 0 rx_slicer
Xloadq5 lq5 q5 vdd 0 sg13g2_inv_2
Xloadqb5 lqb5 qb5 vdd 0 sg13g2_inv_2
Cwq5 q5 0 5f
Cwqb5 qb5 0 5f

.tran 2p {stop}
.control
option maxstep=2e-12
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata slicer.data v(ckin) v(ckd0) v(ck0) v(q0) v(qb0) v(ins0) v(in0) v(refs0) v(ref0)
+ i(vsup0) v(ckd1) v(ck1) v(q1) v(qb1) v(ins1) v(in1) v(refs1) v(ref1)
+ i(vsup1) v(ckd2) v(ck2) v(q2) v(qb2) v(ins2) v(in2) v(refs2) v(ref2)
+ i(vsup2) v(ckd3) v(ck3) v(q3) v(qb3) v(ins3) v(in3) v(refs3) v(ref3)
+ i(vsup3) v(ckd4) v(ck4) v(q4) v(qb4) v(ins4) v(in4) v(refs4) v(ref4)
+ i(vsup4) v(ckd5) v(ck5) v(q5) v(qb5) v(ins5) v(in5) v(refs5) v(ref5)
+ i(vsup5)
.endc
.end
