* kobus strobe delay line: code steps under a running strobe

* corner and cells, numbers, driver, load and code schedule of this run, written into the run folder by
* kobus.delayline
.include code_step_cells.spice
.include code_step_params.spice

Vdd vdd 0 {supply}

* strobe into din: a kit inverter, or strobe_rx on a differential strobe
.include code_step_driver.spice

Xline din esel0 esel1 esel2 esel3 esel4 esel5 esel6 esel7 esel8 osel0 osel1 osel2 osel3 osel4 osel5 osel6
+ osel7 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ dout vdd 0 strobe_delay

* rx_clktree, or its input inverter
.include code_step_load.spice

* control lines, each change ramped over 50 ps
.include code_step_controls.spice


* Every crossing of dout at mid-rail after the first change is printed, with how often dout crosses 20 %
* and 80 % of the supply, so a partial swing shows up. The window opens a quarter period after an edge of
* dout and spans whole half periods, so no edge straddles either end of it.
.control
save din dout
option klu
tran $&step $&stop
let half = supply / 2
let last = length(time) - 1
meas tran first when v(dout)=$&half cross=1 td=$&start
let begin = first + period / 4
let finish = begin + period / 2 * floor((stop - period / 2 - begin) / (period / 2))
let late = (time[1,last] gt begin) * (time[1,last] lt finish)

let above = v(dout) gt (0.2 * supply)
let up = (above[1,last] gt above[0,last - 1]) * late
let down = (above[1,last] lt above[0,last - 1]) * late
let low_rises = floor(mean(up) * length(up) + 0.5)
let low_falls = floor(mean(down) * length(down) + 0.5)
echo COUNT low $&low_rises $&low_falls

let above = v(dout) gt (0.5 * supply)
let up = (above[1,last] gt above[0,last - 1]) * late
let down = (above[1,last] lt above[0,last - 1]) * late
let mid_rises = floor(mean(up) * length(up) + 0.5)
let mid_falls = floor(mean(down) * length(down) + 0.5)
echo COUNT mid $&mid_rises $&mid_falls

let above = v(dout) gt (0.8 * supply)
let up = (above[1,last] gt above[0,last - 1]) * late
let down = (above[1,last] lt above[0,last - 1]) * late
let high_rises = floor(mean(up) * length(up) + 0.5)
let high_falls = floor(mean(down) * length(down) + 0.5)
echo COUNT high $&high_rises $&high_falls

let k = 1
while k <= mid_rises
  meas tran at when v(dout)=$&half rise=$&k td=$&begin
  echo EDGE rise $&at
  let k = k + 1
end

let k = 1
while k <= mid_falls
  meas tran at when v(dout)=$&half fall=$&k td=$&begin
  echo EDGE fall $&at
  let k = k + 1
end

echo DONE
rusage all
.endc
.end
