* kobus rx_clktree overdrive sweep: four pins on one tree at 5, 20 and 100 mV around the reference and at full swing

* corner, cells, timing, slicer clock gates and the four pins' data of this run, written into the run folder by kobus.rxclock
.include clock_tree_overdrive_cells.spice
.include clock_tree_overdrive_params.spice
.include clock_tree_overdrive_stimulus.spice

* gates that a load pin drives, channels tied to the rails, with its wire
.subckt gate_load node rail nmos=1 pmos=1 wire=0
XMn 0 node 0 0 sg13_lv_nmos w={nmos * 1e-6} l=0.13u ng={max(1, ceil(nmos / 5))}
+ as={nmos * 0.34e-12} ad={nmos * 0.34e-12} ps={2 * (nmos + 0.34) * 1e-6} pd={2 * (nmos + 0.34) * 1e-6}
XMp rail node rail rail sg13_lv_pmos w={pmos * 1e-6} l=0.13u ng={max(1, ceil(pmos / 5))}
+ as={pmos * 0.34e-12} ad={pmos * 0.34e-12} ps={2 * (pmos + 0.34) * 1e-6} pd={2 * (pmos + 0.34) * 1e-6}
Cw node 0 {max(wire, 1e-6) * 1e-15}
.ends gate_load

* one data pin: even and odd slicer, each into its rx_demux4, whose outputs drive kit inverters
* Every output has 50 um of Metal2 at 0.1 fF/um.
.subckt rx_pin d ref ck_even ck_odd ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob
+ qe qe_0 qe_1 qe_2 qe_3 qo qo_0 qo_1 qo_2 qo_3 vdd vdmx
Xse d ref ck_even qe qeb vdd 0 rx_slicer
Cwqeb qeb 0 5f
Cwqe qe 0 5f
Xdme qe ck2e ck2eb ck4e ck4eb qe_0 qe_1 qe_2 qe_3 vdmx 0 rx_demux4
Xge0 ge0 qe_0 vdd 0 sg13g2_inv_1
Xge1 ge1 qe_1 vdd 0 sg13g2_inv_1
Xge2 ge2 qe_2 vdd 0 sg13g2_inv_1
Xge3 ge3 qe_3 vdd 0 sg13g2_inv_1
Cwqe0 qe_0 0 5f
Cwqe1 qe_1 0 5f
Cwqe2 qe_2 0 5f
Cwqe3 qe_3 0 5f
Xso d ref ck_odd qo qob vdd 0 rx_slicer
Cwqob qob 0 5f
Cwqo qo 0 5f
Xdmo qo ck2o ck2ob ck4o ck4ob qo_0 qo_1 qo_2 qo_3 vdmx 0 rx_demux4
Xgo0 go0 qo_0 vdd 0 sg13g2_inv_1
Xgo1 go1 qo_1 vdd 0 sg13g2_inv_1
Xgo2 go2 qo_2 vdd 0 sg13g2_inv_1
Xgo3 go3 qo_3 vdd 0 sg13g2_inv_1
Cwqo0 qo_0 0 5f
Cwqo1 qo_1 0 5f
Cwqo2 qo_2 0 5f
Cwqo3 qo_3 0 5f
.ends rx_pin


* supplies: the tree and the demuxes apart, for their power
Vdd vdd 0 {vdd}
Vtree vtree 0 {vdd}
Vdmx vdmx 0 {vdd}

* strobe_delay's output and the divider reset, from kit cells
* The reset falls 200 ps after a rising strobe edge, near the middle between the divider edges that take it.
Vstb stb 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
Xstb in stb vdd 0 sg13g2_buf_4
Vrst rsts 0 pwl(0 {vdd} {release - 25p} {vdd} {release + 25p} 0)
Xrst rst rsts vdd 0 sg13g2_buf_1
Cwrst rst 0 20f
Xtree in rst ck_even ck_odd ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob vtree 0 rx_clktree

* reference at mid-scale, decoupled as the vref_dac output
Vref refs 0 {vdd / 2}
Rref refs ref 100
Cref ref 0 2p

* the pins, their data behind 200 Ohm with no decoupling
Rd0 ds0 d0 200
Xpin0 d0 ref ck_even ck_odd ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob
+ qe0 qe0_0 qe0_1 qe0_2 qe0_3 qo0 qo0_0 qo0_1 qo0_2 qo0_3 vdd vdmx rx_pin
Rd1 ds1 d1 200
Xpin1 d1 ref ck_even ck_odd ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob
+ qe1 qe1_0 qe1_1 qe1_2 qe1_3 qo1 qo1_0 qo1_1 qo1_2 qo1_3 vdd vdmx rx_pin
Rd2 ds2 d2 200
Xpin2 d2 ref ck_even ck_odd ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob
+ qe2 qe2_0 qe2_1 qe2_2 qe2_3 qo2 qo2_0 qo2_1 qo2_2 qo2_3 vdd vdmx rx_pin
Rd3 ds3 d3 200
Xpin3 d3 ref ck_even ck_odd ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob
+ qe3 qe3_0 qe3_1 qe3_2 qe3_3 qo3 qo3_0 qo3_1 qo3_2 qo3_3 vdd vdmx rx_pin

* clock load of the other 14 slicers and 14 demuxes a phase, 1 fF of wire a slicer
* A demux puts 0.6 um of each type on its clock line for each flip-flop: 3 on ck2, 6 on ck4.
.param others=14
Xlse ck_even vdd gate_load nmos={others * slicer_ck_nmos} pmos={others * slicer_ck_pmos} wire={others}
Xlso ck_odd vdd gate_load nmos={others * slicer_ck_nmos} pmos={others * slicer_ck_pmos} wire={others}
Xl2e ck2e vdd gate_load nmos={others * 1.8} pmos={others * 1.8} wire={others * 3}
Xl2eb ck2eb vdd gate_load nmos={others * 1.8} pmos={others * 1.8} wire={others * 3}
Xl4e ck4e vdd gate_load nmos={others * 3.6} pmos={others * 3.6} wire={others * 5}
Xl4eb ck4eb vdd gate_load nmos={others * 3.6} pmos={others * 3.6} wire={others * 5}
Xl2o ck2o vdd gate_load nmos={others * 1.8} pmos={others * 1.8} wire={others * 3}
Xl2ob ck2ob vdd gate_load nmos={others * 1.8} pmos={others * 1.8} wire={others * 3}
Xl4o ck4o vdd gate_load nmos={others * 3.6} pmos={others * 3.6} wire={others * 5}
Xl4ob ck4ob vdd gate_load nmos={others * 3.6} pmos={others * 3.6} wire={others * 5}

* run control
.options klu
.tran 5p {stop} 0 5p
.control
run
set wr_singlescale
set wr_vecnames
wrdata clock_tree_overdrive.data v(in) v(rst) v(xtree.spine_e) v(xtree.spine_o) i(vtree) i(vdmx)
+ v(ck_even) v(ck_odd) v(ck2e) v(ck2eb) v(ck4e) v(ck4eb) v(ck2o) v(ck2ob) v(ck4o) v(ck4ob)
+ v(qe0) v(qe0_0) v(qe0_1) v(qe0_2) v(qe0_3) v(qo0) v(qo0_0) v(qo0_1) v(qo0_2) v(qo0_3)
+ v(qe1) v(qe1_0) v(qe1_1) v(qe1_2) v(qe1_3) v(qo1) v(qo1_0) v(qo1_1) v(qo1_2) v(qo1_3)
+ v(qe2) v(qe2_0) v(qe2_1) v(qe2_2) v(qe2_3) v(qo2) v(qo2_0) v(qo2_1) v(qo2_2) v(qo2_3)
+ v(qe3) v(qe3_0) v(qe3_1) v(qe3_2) v(qe3_3) v(qo3) v(qo3_0) v(qo3_1) v(qo3_2) v(qo3_3)
rusage all
.endc
.end
