* kobus strobe delay line: rising and falling delay at each code of a list

* corner and cells, numbers, driver and load of this run, written into the run folder by kobus.delayline
.include delay_codes_cells.spice
.include delay_codes_params.spice

Vdd vdd 0 {supply}

* strobe into din: strobe_rx on a differential strobe, or a kit inverter
.include delay_codes_driver.spice

Xline din esel0 esel1 esel2 esel3 esel4 esel5 esel6 esel7 esel8 osel0 osel1 osel2 osel3 osel4 osel5 osel6
+ osel7 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ dout vdd 0 strobe_delay

* rx_clktree, or its input inverter
.include delay_codes_load.spice

* control lines, set for each code below
Vesel0 esel0 0 dc 0
Vesel1 esel1 0 dc 0
Vesel2 esel2 0 dc 0
Vesel3 esel3 0 dc 0
Vesel4 esel4 0 dc 0
Vesel5 esel5 0 dc 0
Vesel6 esel6 0 dc 0
Vesel7 esel7 0 dc 0
Vesel8 esel8 0 dc 0
Vosel0 osel0 0 dc 0
Vosel1 osel1 0 dc 0
Vosel2 osel2 0 dc 0
Vosel3 osel3 0 dc 0
Vosel4 osel4 0 dc 0
Vosel5 osel5 0 dc 0
Vosel6 osel6 0 dc 0
Vosel7 osel7 0 dc 0
Vwsel0 wsel0 0 dc 0
Vwsel1 wsel1 0 dc 0
Vwsel2 wsel2 0 dc 0
Vwsel3 wsel3 0 dc 0
Vwsel4 wsel4 0 dc 0
Vwsel5 wsel5 0 dc 0
Vwsel6 wsel6 0 dc 0
Vwsel7 wsel7 0 dc 0
Vwsel8 wsel8 0 dc 0
Vwsel9 wsel9 0 dc 0
Vwsel10 wsel10 0 dc 0
Vwsel11 wsel11 0 dc 0
Vwsel12 wsel12 0 dc 0
Vwsel13 wsel13 0 dc 0
Vwsel14 wsel14 0 dc 0
Vwsel15 wsel15 0 dc 0


* one transient a code, in the order of the list
* The operating point leaves the cap nodes of the line in a state that no running strobe reaches, so the
* first cycle only prepares the line and the second rising and falling edges are measured. Each run stops
* once the second falling edge has left the line: the previous code's delay, a bound on the steps between
* the two codes and a margin. The first code takes a bound that no code reaches at any corner.
.control
save din dout
.include delay_codes_list.spice
let half = supply / 2
let index = 0
let previous = first_bound
let previous_code = codes[0]
option noinit
option klu

* the list ends in a spare copy of its last code
while index < length(codes) - 1
  let code = codes[index]
  let level = supply * esel0_levels[index]
  alter vesel0 dc = $&level
  let level = supply * esel1_levels[index]
  alter vesel1 dc = $&level
  let level = supply * esel2_levels[index]
  alter vesel2 dc = $&level
  let level = supply * esel3_levels[index]
  alter vesel3 dc = $&level
  let level = supply * esel4_levels[index]
  alter vesel4 dc = $&level
  let level = supply * esel5_levels[index]
  alter vesel5 dc = $&level
  let level = supply * esel6_levels[index]
  alter vesel6 dc = $&level
  let level = supply * esel7_levels[index]
  alter vesel7 dc = $&level
  let level = supply * esel8_levels[index]
  alter vesel8 dc = $&level
  let level = supply * osel0_levels[index]
  alter vosel0 dc = $&level
  let level = supply * osel1_levels[index]
  alter vosel1 dc = $&level
  let level = supply * osel2_levels[index]
  alter vosel2 dc = $&level
  let level = supply * osel3_levels[index]
  alter vosel3 dc = $&level
  let level = supply * osel4_levels[index]
  alter vosel4 dc = $&level
  let level = supply * osel5_levels[index]
  alter vosel5 dc = $&level
  let level = supply * osel6_levels[index]
  alter vosel6 dc = $&level
  let level = supply * osel7_levels[index]
  alter vosel7 dc = $&level
  let level = supply * wsel0_levels[index]
  alter vwsel0 dc = $&level
  let level = supply * wsel1_levels[index]
  alter vwsel1 dc = $&level
  let level = supply * wsel2_levels[index]
  alter vwsel2 dc = $&level
  let level = supply * wsel3_levels[index]
  alter vwsel3 dc = $&level
  let level = supply * wsel4_levels[index]
  alter vwsel4 dc = $&level
  let level = supply * wsel5_levels[index]
  alter vwsel5 dc = $&level
  let level = supply * wsel6_levels[index]
  alter vwsel6 dc = $&level
  let level = supply * wsel7_levels[index]
  alter vwsel7 dc = $&level
  let level = supply * wsel8_levels[index]
  alter vwsel8 dc = $&level
  let level = supply * wsel9_levels[index]
  alter vwsel9 dc = $&level
  let level = supply * wsel10_levels[index]
  alter vwsel10 dc = $&level
  let level = supply * wsel11_levels[index]
  alter vwsel11 dc = $&level
  let level = supply * wsel12_levels[index]
  alter vwsel12 dc = $&level
  let level = supply * wsel13_levels[index]
  alter vwsel13 dc = $&level
  let level = supply * wsel14_levels[index]
  alter vwsel14 dc = $&level
  let level = supply * wsel15_levels[index]
  alter vwsel15 dc = $&level
  let stop = second_fall + margin + previous + bound_per_code * (code - previous_code)
  tran $&step $&stop
  meas tran rise trig v(din) val=$&half rise=2 targ v(dout) val=$&half rise=2
  meas tran fall trig v(din) val=$&half fall=2 targ v(dout) val=$&half fall=2
  echo ROW $&code $&rise $&fall
  let previous = (rise + fall)/2 + abs(rise - fall)/2
  let previous_code = code
  destroy all
  let index = index + 1
end
rusage all
.endc
.end
