* kobus lane: one data pin, its two neighbours and the forwarded strobe over the interposer

* corner, cells, codes and stimulus of this run, written into the run folder by kobus.lane
.include lane_cells.spice
.include lane_params.spice
.include lane_stimulus.spice

* bit k of a code
.func bit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}

* one register output bit behind 100 Ohm
.subckt code_bit out level=0
Vbit drive 0 {level}
Rbit out drive 100
.ends code_bit

* gates that a load pin drives, channels tied to the rails, with its wire
.subckt gate_load node rail nmos=1 pmos=1 wire=0
XMn 0 node 0 0 sg13_lv_nmos w={nmos * 1e-6} l=0.13u ng={max(1, ceil(nmos / 5))}
+ as={nmos * 0.34e-12} ad={nmos * 0.34e-12} ps={2 * (nmos + 0.34) * 1e-6} pd={2 * (nmos + 0.34) * 1e-6}
XMp rail node rail rail sg13_lv_pmos w={pmos * 1e-6} l=0.13u ng={max(1, ceil(pmos / 5))}
+ as={pmos * 0.34e-12} ad={pmos * 0.34e-12} ps={2 * (pmos + 0.34) * 1e-6} pd={2 * (pmos + 0.34) * 1e-6}
Cw node 0 {max(wire, 1e-6) * 1e-15}
.ends gate_load


* supplies: ser, drv, slc, dmx and stb count in the energy per bit, the others do not
Vser ser 0 {vdd}
Vdrv drv 0 {vdd}
Vslc slc 0 {vdd}
Vdmx dmx 0 {vdd}
Vstb stb 0 {vdd}
Vio io 0 {vdd}
Vdac dac 0 {vdd}
Vdum dum 0 {vdd}
Vbench bench 0 {vdd}


* TX data pin: serialiser, driver with its strength code, pad
Xen0 en0 code_bit level={strength > 0 ? vdd : 0}
Xen1 en1 code_bit level={strength > 1 ? vdd : 0}
Xen2 en2 code_bit level={strength > 2 ? vdd : 0}
Xen3 en3 code_bit level={strength > 3 ? vdd : 0}
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck4 ck4b ck2 ck2b ck1 ck1b ser_q ser 0 tx_ser8
Xdrv ser_q en0 en1 en2 en3 drv_out drv 0 tx_driver
Xesdtx bump_tx drv_out io 0 pad_esd_tx

* TX strobe: replica of the serialiser's last stage into two drivers of the same strength
Xstbtx ck1 ck1b stb_qp stb_qn stb 0 tx_strobe
Xstbdp stb_qp en0 en1 en2 en3 stbp_out stb 0 tx_driver
Xstbdn stb_qn en0 en1 en2 en3 stbn_out stb 0 tx_driver
Xesdsp stbp_tx stbp_out io 0 pad_esd_tx
Xesdsn stbn_tx stbn_out io 0 pad_esd_tx


* channel: the data trace between neighbours a and c, the strobe pair beside neighbour s
Xchd nba_tx bump_tx nbc_tx nba_rx bump nbc_rx lane_channel
Xchs nbs_tx stbp_tx stbn_tx nbs_rx stbp_rx stbn_rx lane_channel


* RX pads
Xesdrx bump rx_in io 0 pad_esd_rx
Xesdra nba_rx nba_in io 0 pad_esd_rx
Xesdrc nbc_rx nbc_in io 0 pad_esd_rx
Xesdrs nbs_rx nbs_in io 0 pad_esd_rx
Xesdrp stbp_rx stbp_in io 0 pad_esd_rx
Xesdrn stbn_rx stbn_in io 0 pad_esd_rx

* Vref DAC, one ladder for the 18 pins of the slice
Xvc0 vc0 code_bit level={vdd * bit(vref_code, 0)}
Xvc1 vc1 code_bit level={vdd * bit(vref_code, 1)}
Xvc2 vc2 code_bit level={vdd * bit(vref_code, 2)}
Xvc3 vc3 code_bit level={vdd * bit(vref_code, 3)}
Xvc4 vc4 code_bit level={vdd * bit(vref_code, 4)}
Xvc5 vc5 code_bit level={vdd * bit(vref_code, 5)}
Xdac vc0 vc1 vc2 vc3 vc4 vc5 vref dac 0 vref_dac

* RX data pin: even and odd slicers, their demuxes
Xslce rx_in vref ck_even qe qeb slc 0 rx_slicer
Xslco rx_in vref ck_odd qo qob slc 0 rx_slicer
Xdmxe qe ck2e ck2eb ck4e ck4eb e0 e1 e2 e3 dmx 0 rx_demux4
Xdmxo qo ck2o ck2ob ck4o ck4ob o0 o1 o2 o3 dmx 0 rx_demux4

* rx_gearbox's first flip-flops on the demux outputs, as kit buffers
Xgbe0 gbe0 e0 bench 0 sg13g2_buf_1
Xgbe1 gbe1 e1 bench 0 sg13g2_buf_1
Xgbe2 gbe2 e2 bench 0 sg13g2_buf_1
Xgbe3 gbe3 e3 bench 0 sg13g2_buf_1
Xgbo0 gbo0 o0 bench 0 sg13g2_buf_1
Xgbo1 gbo1 o1 bench 0 sg13g2_buf_1
Xgbo2 gbo2 o2 bench 0 sg13g2_buf_1
Xgbo3 gbo3 o3 bench 0 sg13g2_buf_1


* strobe RX, delay line with the control lines of its code, clock tree with the divider reset
Xesel0 esel0 code_bit level={vdd * esel0}
Xesel1 esel1 code_bit level={vdd * esel1}
Xesel2 esel2 code_bit level={vdd * esel2}
Xesel3 esel3 code_bit level={vdd * esel3}
Xesel4 esel4 code_bit level={vdd * esel4}
Xesel5 esel5 code_bit level={vdd * esel5}
Xesel6 esel6 code_bit level={vdd * esel6}
Xesel7 esel7 code_bit level={vdd * esel7}
Xesel8 esel8 code_bit level={vdd * esel8}
Xosel0 osel0 code_bit level={vdd * osel0}
Xosel1 osel1 code_bit level={vdd * osel1}
Xosel2 osel2 code_bit level={vdd * osel2}
Xosel3 osel3 code_bit level={vdd * osel3}
Xosel4 osel4 code_bit level={vdd * osel4}
Xosel5 osel5 code_bit level={vdd * osel5}
Xosel6 osel6 code_bit level={vdd * osel6}
Xosel7 osel7 code_bit level={vdd * osel7}
Xwsel0 wsel0 code_bit level={vdd * wsel0}
Xwsel1 wsel1 code_bit level={vdd * wsel1}
Xwsel2 wsel2 code_bit level={vdd * wsel2}
Xwsel3 wsel3 code_bit level={vdd * wsel3}
Xwsel4 wsel4 code_bit level={vdd * wsel4}
Xwsel5 wsel5 code_bit level={vdd * wsel5}
Xwsel6 wsel6 code_bit level={vdd * wsel6}
Xwsel7 wsel7 code_bit level={vdd * wsel7}
Xwsel8 wsel8 code_bit level={vdd * wsel8}
Xwsel9 wsel9 code_bit level={vdd * wsel9}
Xwsel10 wsel10 code_bit level={vdd * wsel10}
Xwsel11 wsel11 code_bit level={vdd * wsel11}
Xwsel12 wsel12 code_bit level={vdd * wsel12}
Xwsel13 wsel13 code_bit level={vdd * wsel13}
Xwsel14 wsel14 code_bit level={vdd * wsel14}
Xwsel15 wsel15 code_bit level={vdd * wsel15}
Xstbrx stbp_in stbn_in stb_se stb 0 strobe_rx
Xdelay stb_se
+ esel0 esel1 esel2 esel3 esel4 esel5 esel6 esel7 esel8 osel0 osel1 osel2 osel3 osel4 osel5 osel6 osel7
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ stb_dly stb 0 strobe_delay
Xtree stb_dly rst ck_even ck_odd ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob stb 0 rx_clktree
Xrstbuf rst rst_src bench 0 sg13g2_buf_1


* loads of the other pins: their slicers' input, reference and clock gates, and their demuxes' clock gates
Xlna nba_in dum gate_load nmos={2 * slicer_in_nmos} pmos={2 * slicer_in_pmos}
Xlnc nbc_in dum gate_load nmos={2 * slicer_in_nmos} pmos={2 * slicer_in_pmos}
Xlns nbs_in dum gate_load nmos={2 * slicer_in_nmos} pmos={2 * slicer_in_pmos}
Xlref vref dum gate_load nmos={other_slicers * slicer_ref_nmos} pmos={other_slicers * slicer_ref_pmos}
Xlcke ck_even dum gate_load nmos={other_phase * slicer_ck_nmos} pmos={other_phase * slicer_ck_pmos}
+ wire={other_phase * slicer_ck_wire}
Xlcko ck_odd dum gate_load nmos={other_phase * slicer_ck_nmos} pmos={other_phase * slicer_ck_pmos}
+ wire={other_phase * slicer_ck_wire}
Xlc2e ck2e stb gate_load nmos={other_phase * demux_ck2} pmos={other_phase * demux_ck2} wire={other_phase * demux_ck2_wire}
Xlc2eb ck2eb stb gate_load nmos={other_phase * demux_ck2} pmos={other_phase * demux_ck2} wire={other_phase * demux_ck2_wire}
Xlc4e ck4e stb gate_load nmos={other_phase * demux_ck4} pmos={other_phase * demux_ck4} wire={other_phase * demux_ck4_wire}
Xlc4eb ck4eb stb gate_load nmos={other_phase * demux_ck4} pmos={other_phase * demux_ck4} wire={other_phase * demux_ck4_wire}
Xlc2o ck2o stb gate_load nmos={other_phase * demux_ck2} pmos={other_phase * demux_ck2} wire={other_phase * demux_ck2_wire}
Xlc2ob ck2ob stb gate_load nmos={other_phase * demux_ck2} pmos={other_phase * demux_ck2} wire={other_phase * demux_ck2_wire}
Xlc4o ck4o stb gate_load nmos={other_phase * demux_ck4} pmos={other_phase * demux_ck4} wire={other_phase * demux_ck4_wire}
Xlc4ob ck4ob stb gate_load nmos={other_phase * demux_ck4} pmos={other_phase * demux_ck4} wire={other_phase * demux_ck4_wire}


* run control
* The trapezoidal method, because gear's damping at these tolerances slows every stage of the delay line
* and made the slicer clocks 38 ps late against a run at reltol=1e-4 and 5 ps steps. reltol and trtol are
* about twice their defaults, which leaves the clocks 12 ps and the bump 3 ps from that run and takes 29 %
* fewer iterations than gear at reltol=1e-3 (Design notes, Lane).
.options klu method=trap reltol=2e-3 trtol=15
.tran 10p {stop} 0 20p
.save v(bump) v(rx_in) v(vref) v(ck_even) v(ck_odd) v(ck4e) v(ck4o) v(qe) v(qo)
+ v(e0) v(e1) v(e2) v(e3) v(o0) v(o1) v(o2) v(o3)
+ i(vser) i(vdrv) i(vslc) i(vdmx) i(vstb)
.control
run
set wr_singlescale
set wr_vecnames
wrdata lane.data v(bump) v(rx_in) v(vref) v(ck_even) v(ck_odd) v(ck4e) v(ck4o) v(qe) v(qo)
+ v(e0) v(e1) v(e2) v(e3) v(o0) v(o1) v(o2) v(o3)
+ i(vser) i(vdrv) i(vslc) i(vdmx) i(vstb)
rusage all
.endc
.end
