* kobus strobe flight: tx_strobe through its drivers, pads and channel into strobe_rx at each length and strength

* corner, cells and channels, the run's times and its paths, written into the run folder by
* model.characterise
.include strobe_flight_cells.spice
.include strobe_flight_params.spice
.include strobe_flight_paths.spice

* TX end: the bench's ck1 buffers, tx_strobe, two tx_driver at the strength that en0 to en3 set, pads,
* and the strobe pair's neighbour held low by its bench driver
.subckt strobe_launch ck1_src ck1b_src en0 en1 en2 en3 stb_qp stbp_tx stbn_tx nbs_tx vdd txck_vdd
Xck1buf ck1 ck1_src txck_vdd 0 sg13g2_buf_4
Xck1bbuf ck1b ck1b_src txck_vdd 0 sg13g2_buf_4
Xstbtx ck1 ck1b stb_qp stb_qn vdd 0 tx_strobe
Xstbdp stb_qp en0 en1 en2 en3 stbp_out vdd 0 tx_driver
Xstbdn stb_qn en0 en1 en2 en3 stbn_out vdd 0 tx_driver
Xesdsp stbp_tx stbp_out vdd 0 pad_esd_tx
Xesdsn stbn_tx stbn_out vdd 0 pad_esd_tx
Rnbs nbs_tx 0 {neighbour_ohms}
.ends strobe_launch

* RX end: pads, strobe_rx and the input inverter of strobe_delay, 1.0/2.0 um, with 5 um of Metal2 at 0.2 fF/um
.subckt strobe_arrival nbs_rx stbp_rx stbn_rx stbp_in stbn_in stb_se vdd
Xesdrs nbs_rx nbs_in vdd 0 pad_esd_rx
Xesdrp stbp_rx stbp_in vdd 0 pad_esd_rx
Xesdrn stbn_rx stbn_in vdd 0 pad_esd_rx
Xstbrx stbp_in stbn_in stb_se vdd 0 strobe_rx
XMloadn load_x stb_se 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMloadp load_x stb_se vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwload stb_se 0 1f
.ends strobe_arrival


* supplies and the bench clocks
Vvdd vdd 0 {vdd}
Vtxck txck_vdd 0 {vdd}
Vck1src ck1_src 0 PULSE(0 {vdd} {first_rise - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Vck1bsrc ck1b_src 0 PULSE({vdd} 0 {first_rise - edge / 2} {edge} {edge} {period / 2 - edge} {period})


* run control
.tran 1p {stop} 0 {max_step}
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata strobe_flight.data all
.endc
.end
