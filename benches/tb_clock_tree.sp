* kobus rx_clktree: the receive clock tree with the clock load of 18 slicers and 18 rx_demux4 a phase, one pin through them

* corner, cells, timing, slicer clock gates and data of this run, written into the run folder by kobus.rxclock
.include clock_tree_cells.spice
.include clock_tree_params.spice
.include clock_tree_stimulus.spice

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

* the pin, its data from a kit buffer
Xd0 d0 ds0 vdd 0 sg13g2_buf_4
Xpin0 d0 ref ck_even ck_odd ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob
+ qe0 qe0_0 qe0_1 qe0_2 qe0_3 qo0 qo0_0 qo0_1 qo0_2 qo0_3 vdd vdmx rx_pin

* clock load of the other 17 slicers and 17 demuxes a phase, 1 fF of wire a slicer
* A demux puts 0.6 um of each type on its clock line for each flip-flop: 3 on ck2, 6 on ck4.
.param others=17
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
* The maximum step is 10 ps. Against 5 ps it takes 45 % fewer time points and moves the insertion delay
* by 0.4 ps, the duty error by 0.3 ps and the skew by 0.01 ps at tt. 20 ps moved the duty error by 1.1 ps.
.options klu
.tran 5p {stop} 0 10p
.control
run
set wr_singlescale
set wr_vecnames
wrdata clock_tree.data v(in) v(rst) v(xtree.spine_e) v(xtree.spine_o) i(vtree) i(vdmx)
+ v(ck_even) v(ck_odd) v(ck2e) v(ck2eb) v(ck4e) v(ck4eb) v(ck2o) v(ck2ob) v(ck4o) v(ck4ob)
+ v(qe0) v(qe0_0) v(qe0_1) v(qe0_2) v(qe0_3) v(qo0) v(qo0_0) v(qo0_1) v(qo0_2) v(qo0_3)
rusage all
.endc
.end
