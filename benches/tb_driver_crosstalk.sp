* neighbour crosstalk into a tx_driver that holds its pad low or high

* corner, cells, channels, the neighbour's edges and the lanes of this run, written into the run folder by
* kobus.driver
.include crosstalk_cells.spice
.include crosstalk_params.spice
.include crosstalk_lanes.spice

* one victim over each length: tx_driver holding its level with its segment enables, the pads, neighbour a
* driven from na through its bench driver's resistance, neighbour c held low by the same resistance, and two
* slicers in reset on the receive pad's core as its load
.subckt victim_4mm din en0 en1 en2 en3 na vdd vref
Xdrv din en0 en1 en2 en3 pad vdd 0 tx_driver
Xtx bumptx pad vdd 0 pad_esd_tx
Rna na a {neighbour_ohms}
Rnc c 0 {neighbour_ohms}
Xch a bumptx c afar bump cfar channel_4mm
Xrx bump core vdd 0 pad_esd_rx
Xsl0 core vref 0 slq0 slqb0 vdd 0 rx_slicer
Xsl1 core vref 0 slq1 slqb1 vdd 0 rx_slicer
Xrxa afar corea vdd 0 pad_esd_rx
Xrxc cfar corec vdd 0 pad_esd_rx
.ends victim_4mm

.subckt victim_8mm din en0 en1 en2 en3 na vdd vref
Xdrv din en0 en1 en2 en3 pad vdd 0 tx_driver
Xtx bumptx pad vdd 0 pad_esd_tx
Rna na a {neighbour_ohms}
Rnc c 0 {neighbour_ohms}
Xch a bumptx c afar bump cfar channel_8mm
Xrx bump core vdd 0 pad_esd_rx
Xsl0 core vref 0 slq0 slqb0 vdd 0 rx_slicer
Xsl1 core vref 0 slq1 slqb1 vdd 0 rx_slicer
Xrxa afar corea vdd 0 pad_esd_rx
Xrxc cfar corec vdd 0 pad_esd_rx
.ends victim_8mm

.subckt victim_16mm din en0 en1 en2 en3 na vdd vref
Xdrv din en0 en1 en2 en3 pad vdd 0 tx_driver
Xtx bumptx pad vdd 0 pad_esd_tx
Rna na a {neighbour_ohms}
Rnc c 0 {neighbour_ohms}
Xch a bumptx c afar bump cfar channel_16mm
Xrx bump core vdd 0 pad_esd_rx
Xsl0 core vref 0 slq0 slqb0 vdd 0 rx_slicer
Xsl1 core vref 0 slq1 slqb1 vdd 0 rx_slicer
Xrxa afar corea vdd 0 pad_esd_rx
Xrxc cfar corec vdd 0 pad_esd_rx
.ends victim_16mm


* supplies and the slicers' reference
Vvdd vdd 0 {vdd}
Vref vref 0 {vdd / 2}

* victim inputs held low and high through kit buffers
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Xlowbuf din_low low_src vdd 0 sg13g2_buf_4
Xhighbuf din_high high_src vdd 0 sg13g2_buf_4

* neighbour a's bench driver: up at rise and down at fall (50 % points) with edges of edge
Vag ag 0 PWL(0 0 {rise - edge / 2} 0 {rise + edge / 2} {vdd} {fall - edge / 2} {vdd} {fall + edge / 2} 0)

.tran 1p {stop} 0 {max_step}
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata crosstalk.data all
.endc
.end
