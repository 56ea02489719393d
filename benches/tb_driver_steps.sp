* tx_driver step responses through the pads, the interposer channel and the receive pads

* corner, cells, channels, stop time and the lanes of this run, written into the run folder by kobus.driver
.include steps_cells.spice
.include steps_params.spice
.include steps_lanes.spice

* one victim over each length: tx_driver with its segment enables, the pads, both neighbours held low by
* their bench drivers, and two slicers in reset on the receive pad's core as its load
.subckt victim_4mm din en0 en1 en2 en3 vdd vref
Xdrv din en0 en1 en2 en3 pad vdd 0 tx_driver
Xtx bumptx pad vdd 0 pad_esd_tx
Vna na 0 0
Rna na a {neighbour_ohms}
Vnc nc 0 0
Rnc nc c {neighbour_ohms}
Xch a bumptx c afar bump cfar channel_4mm
Xrx bump core vdd 0 pad_esd_rx
Xsl0 core vref 0 slq0 slqb0 vdd 0 rx_slicer
Xsl1 core vref 0 slq1 slqb1 vdd 0 rx_slicer
Xrxa afar corea vdd 0 pad_esd_rx
Xrxc cfar corec vdd 0 pad_esd_rx
.ends victim_4mm

.subckt victim_8mm din en0 en1 en2 en3 vdd vref
Xdrv din en0 en1 en2 en3 pad vdd 0 tx_driver
Xtx bumptx pad vdd 0 pad_esd_tx
Vna na 0 0
Rna na a {neighbour_ohms}
Vnc nc 0 0
Rnc nc c {neighbour_ohms}
Xch a bumptx c afar bump cfar channel_8mm
Xrx bump core vdd 0 pad_esd_rx
Xsl0 core vref 0 slq0 slqb0 vdd 0 rx_slicer
Xsl1 core vref 0 slq1 slqb1 vdd 0 rx_slicer
Xrxa afar corea vdd 0 pad_esd_rx
Xrxc cfar corec vdd 0 pad_esd_rx
.ends victim_8mm

.subckt victim_16mm din en0 en1 en2 en3 vdd vref
Xdrv din en0 en1 en2 en3 pad vdd 0 tx_driver
Xtx bumptx pad vdd 0 pad_esd_tx
Vna na 0 0
Rna na a {neighbour_ohms}
Vnc nc 0 0
Rnc nc c {neighbour_ohms}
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

* din steps up at rise and down at fall through a kit buffer, 40 ps edges at the source
Vdin din_src 0 PWL(0 0 {rise - 20e-12} 0 {rise + 20e-12} {vdd} {fall - 20e-12} {vdd} {fall + 20e-12} 0)
Xdinbuf din din_src vdd 0 sg13g2_buf_4

* output resistance at mid-rail: every strength pulling up and pulling down into half the supply
Xzup1 vdd vdd 0 0 0 zup1 vdd 0 tx_driver
Vzup1 zup1 0 {vdd / 2}
Xzdn1 0 vdd 0 0 0 zdn1 vdd 0 tx_driver
Vzdn1 zdn1 0 {vdd / 2}
Xzup2 vdd vdd vdd 0 0 zup2 vdd 0 tx_driver
Vzup2 zup2 0 {vdd / 2}
Xzdn2 0 vdd vdd 0 0 zdn2 vdd 0 tx_driver
Vzdn2 zdn2 0 {vdd / 2}
Xzup3 vdd vdd vdd vdd 0 zup3 vdd 0 tx_driver
Vzup3 zup3 0 {vdd / 2}
Xzdn3 0 vdd vdd vdd 0 zdn3 vdd 0 tx_driver
Vzdn3 zdn3 0 {vdd / 2}
Xzup4 vdd vdd vdd vdd vdd zup4 vdd 0 tx_driver
Vzup4 zup4 0 {vdd / 2}
Xzdn4 0 vdd vdd vdd vdd zdn4 vdd 0 tx_driver
Vzdn4 zdn4 0 {vdd / 2}

.save v(din) i(vzup1) i(vzdn1) i(vzup2) i(vzdn2) i(vzup3) i(vzdn3) i(vzup4) i(vzdn4)
.tran 1p {stop} 0 {max_step}
.control
op
print i(vzup1)
print i(vzdn1)
print i(vzup2)
print i(vzdn2)
print i(vzup3)
print i(vzdn3)
print i(vzup4)
print i(vzdn4)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata steps.data all
.endc
.end
