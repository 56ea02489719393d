* kobus vref_dac: static level and supply current at every code

* corner, cells and supply of this run, written into the run folder by kobus.vref
.include vref_levels_cells.spice
.include vref_levels_params.spice

Vdd vdd 0 {supply}

* code register bits behind 1 kOhm, taken from the code that the sweep steps
Vcode code 0 0
Bclamp clamped 0 V = max(v(code), 0)
Bcode0 cs0 0 V = v(vdd) * (floor(v(clamped) / 1 + 0.25) - 2 * floor(v(clamped) / 2 + 0.125))
Rcode0 cs0 code0 1k
Bcode1 cs1 0 V = v(vdd) * (floor(v(clamped) / 2 + 0.125) - 2 * floor(v(clamped) / 4 + 0.0625))
Rcode1 cs1 code1 1k
Bcode2 cs2 0 V = v(vdd) * (floor(v(clamped) / 4 + 0.0625) - 2 * floor(v(clamped) / 8 + 0.03125))
Rcode2 cs2 code2 1k
Bcode3 cs3 0 V = v(vdd) * (floor(v(clamped) / 8 + 0.03125) - 2 * floor(v(clamped) / 16 + 0.015625))
Rcode3 cs3 code3 1k
Bcode4 cs4 0 V = v(vdd) * (floor(v(clamped) / 16 + 0.015625) - 2 * floor(v(clamped) / 32 + 0.0078125))
Rcode4 cs4 code4 1k
Bcode5 cs5 0 V = v(vdd) * (floor(v(clamped) / 32 + 0.0078125) - 2 * floor(v(clamped) / 64 + 0.00390625))
Rcode5 cs5 code5 1k
Xdac code0 code1 code2 code3 code4 code5 vref vdd 0 vref_dac

* every code, each solved from the previous one's operating point
* The sweep starts one step below code 0, at code 0 again, because the first point of a sweep is taken
* from the initial operating point and came out 0.17 mV off, where every later code agreed with a
* separate operating point within 0.5 uV.
.dc Vcode -1 63 1
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata vref_levels.txt v(code0) v(code5) v(vref) i(vdd)
.endc
.end
