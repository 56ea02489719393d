* kobus strobe_rx: a rounded differential strobe with one leg 10 % short, in both ways round

* corner and cells of this run, written into the run folder by kobus.strobe
.include strobe_rx_cells.spice

* strobe pair at a pad: 1 GHz push-pull edges of 100 ps behind 74 Ohm, rounded by 0.8 pF
.subckt strobe_pair inp inn swing_p=1 swing_n=1
Vp p_src 0 pulse({vdd / 2 * (1 - swing_p)} {vdd / 2 * (1 + swing_p)} 0.1n 0.1n 0.1n 0.4n 1n)
Rp p_src inp 74
Cp inp 0 0.8p
Vn n_src 0 pulse({vdd / 2 * (1 + swing_n)} {vdd / 2 * (1 - swing_n)} 0.1n 0.1n 0.1n 0.4n 1n)
Rn n_src inn 74
Cn inn 0 0.8p
.ends strobe_pair

* strobe_delay's input inverter, 1.0/2.0 um, with 5 um of Metal2 at 0.2 fF/um
.subckt delay_input node vdd
XMn x node 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp x node vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cw node 0 1f
.ends delay_input

Vdd vdd 0 {vdd}

* a: inn 10 % short
Xastb a_inp a_inn strobe_pair swing_p=1 swing_n=0.9
Xarx a_inp a_inn a_out vdd 0 strobe_rx
Xaload a_out vdd delay_input

* b: inp 10 % short
Xbstb b_inp b_inn strobe_pair swing_p=0.9 swing_n=1
Xbrx b_inp b_inn b_out vdd 0 strobe_rx
Xbload b_out vdd delay_input

.options klu
.control
save a_inp a_inn a_out b_inp b_inn b_out
tran 5p 6.2n
set wr_singlescale
set wr_vecnames
wrdata strobe_rx.data v(a_inp) v(a_inn) v(a_out) v(b_inp) v(b_inn) v(b_out)
rusage all
.endc
.end
