* kobus vref_dac: static level and supply current at every code

* corner, cells and supply of this run, written into the run folder by kobus.vref
.include vref_levels_cells.spice
.include vref_levels_params.spice

Vdd vdd 0 {supply}

* code register bits behind 1 kOhm, each a copy of the supply that the sweep turns on or off
Ecode0 cs0 0 vdd 0 0
Rcode0 cs0 code0 1k
Ecode1 cs1 0 vdd 0 0
Rcode1 cs1 code1 1k
Ecode2 cs2 0 vdd 0 0
Rcode2 cs2 code2 1k
Ecode3 cs3 0 vdd 0 0
Rcode3 cs3 code3 1k
Ecode4 cs4 0 vdd 0 0
Rcode4 cs4 code4 1k
Ecode5 cs5 0 vdd 0 0
Rcode5 cs5 code5 1k
Xdac code0 code1 code2 code3 code4 code5 vref vdd 0 vref_dac

* every code from its own operating point
.control
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let bit = floor($code / 1) - 2 * floor($code / 2)
  alter ecode0 gain = $&bit
  let bit = floor($code / 2) - 2 * floor($code / 4)
  alter ecode1 gain = $&bit
  let bit = floor($code / 4) - 2 * floor($code / 8)
  alter ecode2 gain = $&bit
  let bit = floor($code / 8) - 2 * floor($code / 16)
  alter ecode3 gain = $&bit
  let bit = floor($code / 16) - 2 * floor($code / 32)
  alter ecode4 gain = $&bit
  let bit = floor($code / 32) - 2 * floor($code / 64)
  alter ecode5 gain = $&bit
  op
  let level = v(vref)
  let current = -i(vdd)
  echo $code $&level $&current >> vref_levels.txt
end
rusage all
.endc
.end
