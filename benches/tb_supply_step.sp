* kobus strobe path against a supply step: strobe_rx, strobe_delay at one code and rx_clktree with its loads

* corner and cells, the step and stop times, and the delay line's control lines at the run's code,
* written into the run folder by model.characterise
.include supply_step_cells.spice
.include supply_step_params.spice
.include supply_step_code.spice

* gates that a clock drives, channels tied to the rails, with its wire
.subckt gate_load node rail nmos=1 pmos=1 wire=0
XMn 0 node 0 0 sg13_lv_nmos w={nmos * 1e-6} l=0.13u ng={max(1, ceil(nmos / 5))}
+ as={nmos * 0.34e-12} ad={nmos * 0.34e-12} ps={2 * (nmos + 0.34) * 1e-6} pd={2 * (nmos + 0.34) * 1e-6}
XMp rail node rail rail sg13_lv_pmos w={pmos * 1e-6} l=0.13u ng={max(1, ceil(pmos / 5))}
+ as={pmos * 0.34e-12} ad={pmos * 0.34e-12} ps={2 * (pmos + 0.34) * 1e-6} pd={2 * (pmos + 0.34) * 1e-6}
Cw node 0 {max(wire, 1e-6) * 1e-15}
.ends gate_load


* supplies: the strobe path's own rail steps down by step_mv after step_at
Vvdd vdd 0 {vdd}
Vstb stb 0 PWL(0 {vdd} {step_at} {vdd} {step_at + ramp} {vdd - step_mv / 1000})

* the strobe pair at the pads, a 1 GHz push-pull edge behind 74 Ohm, rounded by 0.8 pF
Vsp sp_src 0 PULSE(0 {vdd} 0.1n 0.1n 0.1n 0.4n 1n)
Rsp sp_src s_inp 74
Csp s_inp 0 0.8p
Vsn sn_src 0 PULSE({vdd} 0 0.1n 0.1n 0.1n 0.4n 1n)
Rsn sn_src s_inn 74
Csn s_inn 0 0.8p

* strobe_rx, the delay line and the clock tree, its dividers released from reset at 0.5 ns
Xstbrx s_inp s_inn stb_se stb 0 strobe_rx
Xdelay stb_se
+ esel0 esel1 esel2 esel3 esel4 esel5 esel6 esel7 esel8 osel0 osel1 osel2 osel3 osel4 osel5 osel6 osel7
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ stb_dly stb 0 strobe_delay
Xtree stb_dly rst ck_even ck_odd ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob stb 0 rx_clktree
Vrstsrc rst_src 0 PWL(0 {vdd} 0.45n {vdd} 0.5n 0)
Xrstbuf rst rst_src vdd 0 sg13g2_buf_1

* the slice's slicer clock pins and demux clock pins on each phase
Xlcke ck_even stb gate_load nmos={slicers * slicer_ck_nmos} pmos={slicers * slicer_ck_pmos}
+ wire={slicers * slicer_ck_wire}
Xlcko ck_odd stb gate_load nmos={slicers * slicer_ck_nmos} pmos={slicers * slicer_ck_pmos}
+ wire={slicers * slicer_ck_wire}
Xlc2e ck2e stb gate_load nmos={demuxes * demux_ck2} pmos={demuxes * demux_ck2} wire={demuxes * demux_ck2_wire}
Xlc2eb ck2eb stb gate_load nmos={demuxes * demux_ck2} pmos={demuxes * demux_ck2} wire={demuxes * demux_ck2_wire}
Xlc4e ck4e stb gate_load nmos={demuxes * demux_ck4} pmos={demuxes * demux_ck4} wire={demuxes * demux_ck4_wire}
Xlc4eb ck4eb stb gate_load nmos={demuxes * demux_ck4} pmos={demuxes * demux_ck4} wire={demuxes * demux_ck4_wire}
Xlc2o ck2o stb gate_load nmos={demuxes * demux_ck2} pmos={demuxes * demux_ck2} wire={demuxes * demux_ck2_wire}
Xlc2ob ck2ob stb gate_load nmos={demuxes * demux_ck2} pmos={demuxes * demux_ck2} wire={demuxes * demux_ck2_wire}
Xlc4o ck4o stb gate_load nmos={demuxes * demux_ck4} pmos={demuxes * demux_ck4} wire={demuxes * demux_ck4_wire}
Xlc4ob ck4ob stb gate_load nmos={demuxes * demux_ck4} pmos={demuxes * demux_ck4} wire={demuxes * demux_ck4_wire}


* run control
* The operating point fails ngspice's default dynamic gmin stepping after about 2,600 iterations (40 CPU s)
* before true gmin stepping finds it. A fixed gmin ladder fails at once and source stepping then finds the
* same point, 500 iterations in all, so the ladder is asked for.
.options gminsteps=10
.tran 1p {stop} 0 10p
.save v(s_inp) v(s_inn) v(stb_se) v(ck_even) v(ck_odd)
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata supply_step.data v(s_inp) v(s_inn) v(stb_se) v(ck_even) v(ck_odd)
.endc
.end
