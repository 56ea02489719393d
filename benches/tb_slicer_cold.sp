* rx_slicer cold decision: 5 mV either side of half the supply, at the corner's supply and -40 C

* corner and cells, stop time, clock and data sources, written into the run folder by kobus.slicer
.include slicer_cold_cells.spice
.include slicer_cold_params.spice
.include slicer_cold_stimulus.spice

Vdd vdd 0 {vdd}

* The slicer, its sources and loads as in the decision testbench (tb_slicer_decision.sp), its case at
* ref 50 % alone.

* ref 50 %, 5 mV either side
Vsup0 sup0 0 {vdd}
Xckbuf0 ckd0 ckin vdd 0 sg13g2_buf_4
Rck0 ckd0 ck0 10
Rin0 ins0 in0 100
Vref0 refs0 0 {0.5 * vdd}
Rref0 refs0 ref0 100
Xdut0 in0 ref0 ck0 q0 qb0 sup0 0 rx_slicer
Xloadq0 lq0 q0 vdd 0 sg13g2_inv_2
Xloadqb0 lqb0 qb0 vdd 0 sg13g2_inv_2
Cwq0 q0 0 5f
Cwqb0 qb0 0 5f

.tran 2p {stop}
.control
option maxstep=2e-12
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata slicer_cold.data v(ckin) v(ckd0) v(ck0) v(q0) v(qb0) v(ins0) v(in0) v(refs0) v(ref0)
+ i(vsup0)
.endc
.end
