* tx_ser8 and tx_strobe launching into the channel at strength 4

* corner, cells and the channel, stop time, bench clocks and bytes, and the strobe receiver's load, written
* into the run folder by model.characterise
.include launch_cells.spice
.include launch_params.spice
.include launch_stimulus.spice
.include launch_load.spice

Vvdd vdd 0 {vdd}
Vref vref 0 {vdd / 2}

* data pin: serialiser, driver, pads, the trace between its neighbours held low, slicers in reset
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck4 ck4b ck2 ck2b ck1 ck1b ser_q vdd 0 tx_ser8
Xdrv ser_q vdd vdd vdd vdd pad vdd 0 tx_driver
Xesdtx bump_tx pad vdd 0 pad_esd_tx
Rnba nba_tx 0 {neighbour_ohms}
Rnbc nbc_tx 0 {neighbour_ohms}
Xchd nba_tx bump_tx nbc_tx nba_rx bump nbc_rx launch_channel
Xesdrx bump core vdd 0 pad_esd_rx
Xesdra nba_rx nba_in vdd 0 pad_esd_rx
Xesdrc nbc_rx nbc_in vdd 0 pad_esd_rx
Xsle core vref 0 sleq sleqb vdd 0 rx_slicer
Xslo core vref 0 sloq sloqb vdd 0 rx_slicer

* strobe: tx_strobe into two drivers, the pair beside its neighbour held low, pads and strobe_rx
Xstbtx ck1 ck1b stb_qp stb_qn vdd 0 tx_strobe
Xstbdp stb_qp vdd vdd vdd vdd stbp_out vdd 0 tx_driver
Xstbdn stb_qn vdd vdd vdd vdd stbn_out vdd 0 tx_driver
Xesdsp stbp_tx stbp_out vdd 0 pad_esd_tx
Xesdsn stbn_tx stbn_out vdd 0 pad_esd_tx
Rnbs nbs_tx 0 {neighbour_ohms}
Xchs nbs_tx stbp_tx stbn_tx nbs_rx stbp_rx stbn_rx launch_channel
Xesdrs nbs_rx nbs_in vdd 0 pad_esd_rx
Xesdrp stbp_rx stbp_in vdd 0 pad_esd_rx
Xesdrn stbn_rx stbn_in vdd 0 pad_esd_rx
Xstbrx stbp_in stbn_in stb_se vdd 0 strobe_rx

.tran 1p {stop} 0 {max_step}
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata launch.data v(ser_q) v(stb_qp) v(stb_qn) v(pad) v(core) v(stbp_in) v(stbn_in) v(stb_se)
.endc
.end
