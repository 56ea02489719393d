* one data pin's tx_ser8 and tx_driver into its pads and channel, for the transmit half under mismatch

* corner, cells and the channel, stop time, strength, bench clocks and bytes, written into the run folder
* by kobus.txmc
.include tx_mc_cells.spice
.include tx_mc_params.spice
.include tx_mc_stimulus.spice

Vvdd vdd 0 {vdd}
Vref vref 0 {vdd / 2}

* segment enables
Ven0 en0 0 {en0 * vdd}
Ven1 en1 0 {en1 * vdd}
Ven2 en2 0 {en2 * vdd}
Ven3 en3 0 {en3 * vdd}

* serialiser, driver, pads, the trace between its neighbours held low, slicers in reset
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck4 ck4b ck2 ck2b ck1 ck1b ser_q vdd 0 tx_ser8
Xdrv ser_q en0 en1 en2 en3 pad vdd 0 tx_driver
Xesdtx bump_tx pad vdd 0 pad_esd_tx
Rnba nba_tx 0 {neighbour_ohms}
Rnbc nbc_tx 0 {neighbour_ohms}
Xchd nba_tx bump_tx nbc_tx nba_rx bump nbc_rx tx_mc_channel
Xesdrx bump core vdd 0 pad_esd_rx
Xesdra nba_rx nba_in vdd 0 pad_esd_rx
Xesdrc nbc_rx nbc_in vdd 0 pad_esd_rx
Xsle core vref 0 sleq sleqb vdd 0 rx_slicer
Xslo core vref 0 sloq sloqb vdd 0 rx_slicer

.tran 1p {stop} 0 {max_step}
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata tx_mc.data v(ck1) v(ck1b) v(pad) v(core)
.endc
.end
