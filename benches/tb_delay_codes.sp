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

* control lines, set for each code below while the run pauses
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


* every code in one transient
* The operating point leaves the cap nodes of the line in a state that no running strobe reaches, so the
* first cycle only prepares the line and the first code is measured on the second rising and falling edges.
* The run pauses once the later measured edge has left the line: its lag behind the source (strobe_rx), the
* previous code's delay, a bound on the steps between the two codes and a margin. The next code is set
* there, and its first measured edge, of either sense, enters at least half a period later, so one edge has
* passed the line at the new code. An output edge is taken as the first after its input edge plus the
* previous delay less half a period. Edges that entered before the change can take the new code's delay,
* so the codes must rise and no jump may add half a period. A longer jump starts a fresh transient, measured
* on its second edges like the first code, with its pause taken from the previous code's delay as above.
* ngspice reports the first pause of each transient as "Too many iterations without convergence".
* The pause is the breakpoint set here, and the run goes on from it.
.control
save din dout
.include delay_codes_list.spice
let half = supply / 2
let index = 0
let previous_code = codes[0]
option noinit
option klu

* the list ends in a spare copy of its last code
while index < length(codes) - 1
  let code = codes[index]
  let fresh = (index eq 0) + (code - previous_code gt jump)
  if index eq 0
    let previous = first_bound + bound_per_code * code
    let previous_code = code
    let lag = 0
  end
  if fresh
    let edge = first_rise
    let rising_first = 1
  end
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
  let rise_edge = edge + (1 - rising_first) * period / 2
  let fall_edge = edge + rising_first * period / 2
  let pause = edge + period / 2 + lag + previous + bound_per_code * (code - previous_code) + margin
  delete all
  stop when time > $&pause
  if fresh
    tran $&step $&run_end
    meas tran din_rise when v(din)=$&half rise=2
    meas tran dout_rise when v(dout)=$&half rise=2
    meas tran din_fall when v(din)=$&half fall=2
    meas tran dout_fall when v(dout)=$&half fall=2
  else
    resume
    meas tran din_rise when v(din)=$&half rise=1 td=$&rise_edge
    let after = din_rise + previous - period / 2
    meas tran dout_rise when v(dout)=$&half rise=1 td=$&after
    meas tran din_fall when v(din)=$&half fall=1 td=$&fall_edge
    let after = din_fall + previous - period / 2
    meas tran dout_fall when v(dout)=$&half fall=1 td=$&after
  end
  let rise = dout_rise - din_rise
  let fall = dout_fall - din_fall
  echo ROW $&code $&rise $&fall
  let previous = (rise + fall) / 2 + abs(rise - fall) / 2
  let previous_code = code
  let lag = (din_rise - rise_edge + din_fall - fall_edge) / 2 + abs(din_rise - rise_edge - din_fall + fall_edge) / 2
  let halves = ceil((pause + period / 2 - first_rise) / (period / 2))
  let edge = first_rise + halves * period / 2
  let rising_first = 1 - (halves - 2 * floor(halves / 2))
  let index = index + 1
end
rusage all
.endc
.end
