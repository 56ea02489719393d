* kobus strobe flight: tx_strobe through its drivers, pads and channel into strobe_rx, 4 and 8 mm at strengths 1 to 4

* corner, cells and channels, and the run's times, written into the run folder by model.characterise
.include strobe_flight_cells.spice
.include strobe_flight_params.spice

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


* eight paths side by side, nets named <node><length>_<strength>
Xtx4_1 ck1_src ck1b_src vdd 0 0 0 qp4_1 tp4_1 tn4_1 tb4_1 vdd txck_vdd strobe_launch
Xch4_1 tb4_1 tp4_1 tn4_1 rb4_1 rp4_1 rn4_1 channel_4mm
Xrx4_1 rb4_1 rp4_1 rn4_1 inp4_1 inn4_1 se4_1 vdd strobe_arrival

Xtx4_2 ck1_src ck1b_src vdd vdd 0 0 qp4_2 tp4_2 tn4_2 tb4_2 vdd txck_vdd strobe_launch
Xch4_2 tb4_2 tp4_2 tn4_2 rb4_2 rp4_2 rn4_2 channel_4mm
Xrx4_2 rb4_2 rp4_2 rn4_2 inp4_2 inn4_2 se4_2 vdd strobe_arrival

Xtx4_3 ck1_src ck1b_src vdd vdd vdd 0 qp4_3 tp4_3 tn4_3 tb4_3 vdd txck_vdd strobe_launch
Xch4_3 tb4_3 tp4_3 tn4_3 rb4_3 rp4_3 rn4_3 channel_4mm
Xrx4_3 rb4_3 rp4_3 rn4_3 inp4_3 inn4_3 se4_3 vdd strobe_arrival

Xtx4_4 ck1_src ck1b_src vdd vdd vdd vdd qp4_4 tp4_4 tn4_4 tb4_4 vdd txck_vdd strobe_launch
Xch4_4 tb4_4 tp4_4 tn4_4 rb4_4 rp4_4 rn4_4 channel_4mm
Xrx4_4 rb4_4 rp4_4 rn4_4 inp4_4 inn4_4 se4_4 vdd strobe_arrival

Xtx8_1 ck1_src ck1b_src vdd 0 0 0 qp8_1 tp8_1 tn8_1 tb8_1 vdd txck_vdd strobe_launch
Xch8_1 tb8_1 tp8_1 tn8_1 rb8_1 rp8_1 rn8_1 channel_8mm
Xrx8_1 rb8_1 rp8_1 rn8_1 inp8_1 inn8_1 se8_1 vdd strobe_arrival

Xtx8_2 ck1_src ck1b_src vdd vdd 0 0 qp8_2 tp8_2 tn8_2 tb8_2 vdd txck_vdd strobe_launch
Xch8_2 tb8_2 tp8_2 tn8_2 rb8_2 rp8_2 rn8_2 channel_8mm
Xrx8_2 rb8_2 rp8_2 rn8_2 inp8_2 inn8_2 se8_2 vdd strobe_arrival

Xtx8_3 ck1_src ck1b_src vdd vdd vdd 0 qp8_3 tp8_3 tn8_3 tb8_3 vdd txck_vdd strobe_launch
Xch8_3 tb8_3 tp8_3 tn8_3 rb8_3 rp8_3 rn8_3 channel_8mm
Xrx8_3 rb8_3 rp8_3 rn8_3 inp8_3 inn8_3 se8_3 vdd strobe_arrival

Xtx8_4 ck1_src ck1b_src vdd vdd vdd vdd qp8_4 tp8_4 tn8_4 tb8_4 vdd txck_vdd strobe_launch
Xch8_4 tb8_4 tp8_4 tn8_4 rb8_4 rp8_4 rn8_4 channel_8mm
Xrx8_4 rb8_4 rp8_4 rn8_4 inp8_4 inn8_4 se8_4 vdd strobe_arrival


* run control
.tran 1p {stop} 0 {max_step}
.save v(qp4_1) v(inp4_1) v(inn4_1) v(se4_1) v(qp4_2) v(inp4_2) v(inn4_2) v(se4_2)
+ v(qp4_3) v(inp4_3) v(inn4_3) v(se4_3) v(qp4_4) v(inp4_4) v(inn4_4) v(se4_4)
+ v(qp8_1) v(inp8_1) v(inn8_1) v(se8_1) v(qp8_2) v(inp8_2) v(inn8_2) v(se8_2)
+ v(qp8_3) v(inp8_3) v(inn8_3) v(se8_3) v(qp8_4) v(inp8_4) v(inn8_4) v(se8_4)
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata strobe_flight.data v(qp4_1) v(inp4_1) v(inn4_1) v(se4_1) v(qp4_2) v(inp4_2) v(inn4_2) v(se4_2)
+ v(qp4_3) v(inp4_3) v(inn4_3) v(se4_3) v(qp4_4) v(inp4_4) v(inn4_4) v(se4_4)
+ v(qp8_1) v(inp8_1) v(inn8_1) v(se8_1) v(qp8_2) v(inp8_2) v(inn8_2) v(se8_2)
+ v(qp8_3) v(inp8_3) v(inn8_3) v(se8_3) v(qp8_4) v(inp8_4) v(inn8_4) v(se8_4)
.endc
.end
