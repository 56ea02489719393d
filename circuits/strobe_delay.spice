* strobe_delay: 256-step strobe delay, 17 buffer taps and a 16-leg interpolator
.subckt strobe_delay in esel0 esel1 esel2 esel3 esel4 esel5 esel6 esel7 esel8 osel0 osel1 osel2 osel3 osel4 osel5 osel6 osel7 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 out vdd vss
* junctions of every MOS: diffusion length 0.34 um, as = ad = w * 0.34 um, ps = pd = 2 * (w + 0.34 um)

* input
* Two drivers follow the input inverter, so tap 0 gets the same edge as the other taps.
* With the input inverter alone on tap 0, the first tap interval and its steps were
* 25 % longer than the others at ss.
Xin in in_b vdd vss strobe_delay_inverter
Xin2 in_b in_c vdd vss strobe_delay_driver
Xin3 in_c t0 vdd vss strobe_delay_driver

* tap chain, two stages a tap
* Both edges of the strobe pass one rising and one falling output in every tap, so the
* chain adds no rise-fall difference of its own.
Xs0a t0 h0 vdd vss strobe_delay_stage
Xs0b h0 t1 vdd vss strobe_delay_stage
Xs1a t1 h1 vdd vss strobe_delay_stage
Xs1b h1 t2 vdd vss strobe_delay_stage
Xs2a t2 h2 vdd vss strobe_delay_stage
Xs2b h2 t3 vdd vss strobe_delay_stage
Xs3a t3 h3 vdd vss strobe_delay_stage
Xs3b h3 t4 vdd vss strobe_delay_stage
Xs4a t4 h4 vdd vss strobe_delay_stage
Xs4b h4 t5 vdd vss strobe_delay_stage
Xs5a t5 h5 vdd vss strobe_delay_stage
Xs5b h5 t6 vdd vss strobe_delay_stage
Xs6a t6 h6 vdd vss strobe_delay_stage
Xs6b h6 t7 vdd vss strobe_delay_stage
Xs7a t7 h7 vdd vss strobe_delay_stage
Xs7b h7 t8 vdd vss strobe_delay_stage
Xs8a t8 h8 vdd vss strobe_delay_stage
Xs8b h8 t9 vdd vss strobe_delay_stage
Xs9a t9 h9 vdd vss strobe_delay_stage
Xs9b h9 t10 vdd vss strobe_delay_stage
Xs10a t10 h10 vdd vss strobe_delay_stage
Xs10b h10 t11 vdd vss strobe_delay_stage
Xs11a t11 h11 vdd vss strobe_delay_stage
Xs11b h11 t12 vdd vss strobe_delay_stage
Xs12a t12 h12 vdd vss strobe_delay_stage
Xs12b h12 t13 vdd vss strobe_delay_stage
Xs13a t13 h13 vdd vss strobe_delay_stage
Xs13b h13 t14 vdd vss strobe_delay_stage
Xs14a t14 h14 vdd vss strobe_delay_stage
Xs14b h14 t15 vdd vss strobe_delay_stage
Xs15a t15 h15 vdd vss strobe_delay_stage
Xs15b h15 t16 vdd vss strobe_delay_stage
* tail stage, the same load on t16 as on the other taps
Xtail t16 tail vdd vss strobe_delay_stage

* dummy mux inputs on the middle nodes
* The gate of a disabled tristate does not load its node alike on the way up and on the
* way down. With that load on the taps alone, the rising and falling delays moved apart
* by 0.2 to 0.5 ps a tap. The same load on every middle node cancels this.
Xd0 h0 vss vss vdd vss strobe_delay_tristate
Xd1 h1 vss vss vdd vss strobe_delay_tristate
Xd2 h2 vss vss vdd vss strobe_delay_tristate
Xd3 h3 vss vss vdd vss strobe_delay_tristate
Xd4 h4 vss vss vdd vss strobe_delay_tristate
Xd5 h5 vss vss vdd vss strobe_delay_tristate
Xd6 h6 vss vss vdd vss strobe_delay_tristate
Xd7 h7 vss vss vdd vss strobe_delay_tristate
Xd8 h8 vss vss vdd vss strobe_delay_tristate
Xd9 h9 vss vss vdd vss strobe_delay_tristate
Xd10 h10 vss vss vdd vss strobe_delay_tristate
Xd11 h11 vss vss vdd vss strobe_delay_tristate
Xd12 h12 vss vss vdd vss strobe_delay_tristate
Xd13 h13 vss vss vdd vss strobe_delay_tristate
Xd14 h14 vss vss vdd vss strobe_delay_tristate
Xd15 h15 vss vss vdd vss strobe_delay_tristate

* even mux
Xe0 t0 esel0 even_mux vdd vss strobe_delay_tristate
Xe1 t2 esel1 even_mux vdd vss strobe_delay_tristate
Xe2 t4 esel2 even_mux vdd vss strobe_delay_tristate
Xe3 t6 esel3 even_mux vdd vss strobe_delay_tristate
Xe4 t8 esel4 even_mux vdd vss strobe_delay_tristate
Xe5 t10 esel5 even_mux vdd vss strobe_delay_tristate
Xe6 t12 esel6 even_mux vdd vss strobe_delay_tristate
Xe7 t14 esel7 even_mux vdd vss strobe_delay_tristate
Xe8 t16 esel8 even_mux vdd vss strobe_delay_tristate
Xeb1 even_mux even_buffer vdd vss strobe_delay_inverter
Xeb2 even_buffer even vdd vss strobe_delay_driver

* odd mux
Xo0 t1 osel0 odd_mux vdd vss strobe_delay_tristate
Xo1 t3 osel1 odd_mux vdd vss strobe_delay_tristate
Xo2 t5 osel2 odd_mux vdd vss strobe_delay_tristate
Xo3 t7 osel3 odd_mux vdd vss strobe_delay_tristate
Xo4 t9 osel4 odd_mux vdd vss strobe_delay_tristate
Xo5 t11 osel5 odd_mux vdd vss strobe_delay_tristate
Xo6 t13 osel6 odd_mux vdd vss strobe_delay_tristate
Xo7 t15 osel7 odd_mux vdd vss strobe_delay_tristate
Xodummy vss vss odd_mux vdd vss strobe_delay_tristate $ never enabled, nine tristates on each mux node
Xob1 odd_mux odd_buffer vdd vss strobe_delay_inverter
Xob2 odd_buffer odd vdd vss strobe_delay_driver

* interpolator
* The mux nodes and x are the slow nodes of the path. The mux buffer has two stages, so
* x moves against the mux node and each strobe edge meets one slow pull-up and one slow
* pull-down. That keeps the rising and falling delays together at every corner.
Xl0 even odd wsel0 x vdd vss strobe_delay_leg
Xl1 even odd wsel1 x vdd vss strobe_delay_leg
Xl2 even odd wsel2 x vdd vss strobe_delay_leg
Xl3 even odd wsel3 x vdd vss strobe_delay_leg
Xl4 even odd wsel4 x vdd vss strobe_delay_leg
Xl5 even odd wsel5 x vdd vss strobe_delay_leg
Xl6 even odd wsel6 x vdd vss strobe_delay_leg
Xl7 even odd wsel7 x vdd vss strobe_delay_leg
Xl8 even odd wsel8 x vdd vss strobe_delay_leg
Xl9 even odd wsel9 x vdd vss strobe_delay_leg
Xl10 even odd wsel10 x vdd vss strobe_delay_leg
Xl11 even odd wsel11 x vdd vss strobe_delay_leg
Xl12 even odd wsel12 x vdd vss strobe_delay_leg
Xl13 even odd wsel13 x vdd vss strobe_delay_leg
Xl14 even odd wsel14 x vdd vss strobe_delay_leg
Xl15 even odd wsel15 x vdd vss strobe_delay_leg
XCx x vss cap_cmim w=6u l=6u $ about 54 fF, x moves in about 100 ps at ff (1.5 tap spacings) and 220 ps at ss

* output
Xout x out vdd vss strobe_delay_driver
.ends strobe_delay

* delay stage
* The cap_cmim and the gates of the next stage and of a mux input are the load. The rppd
* moves only 10 % between ss and ff, so it narrows the spread of the tap spacing.
.subckt strobe_delay_stage in out vdd vss
XMn mid in vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ with the rppd sets the tap spacing, about 69 ps at ff and 114 ps at ss
XMp mid in vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XR mid out vss rppd w=0.6u l=0.5u b=0 $ about 330 ohm at tt
XC out vss cap_cmim w=1.14u l=1.14u $ kit minimum, about 2 fF
.ends strobe_delay_stage

* tristate inverter with its own enable complement
.subckt strobe_delay_tristate in en out vdd vss
XMen enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static select, small
XMep enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMn1 sn in vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ nine tristates share a mux node, so their drains are most of its load; wide inputs with narrow enable devices drive it hardest
XMn2 out en sn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp1 sp in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMp2 out enb sp vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends strobe_delay_tristate

* interpolator leg, odd input driving when sel is high
* Both enable gates of each half come from the local inverters. With one of them on sel,
* x kicked the weak local complement and the odd and even taps differed by 6 ps in
* rise-fall at ss.
.subckt strobe_delay_leg even odd sel out vdd vss
XMsn selb sel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static select, small
XMsp selb sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtn selt selb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtp selt selb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMen1 esn even vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sixteen of these and the cap on x set the edge at x
XMen2 out selb esn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMep1 esp even vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u $ trimmed in 10 nm steps to match the rising and falling delays
XMep2 out selt esp vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u
XMon1 osn odd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMon2 out selt osn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMop1 osp odd vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u
XMop2 out selb osp vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u
.ends strobe_delay_leg

* small inverter
.subckt strobe_delay_inverter in out vdd vss
XMn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the input's old size, a light load for strobe_rx and the mux node
XMp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends strobe_delay_inverter

* driver
.subckt strobe_delay_driver in out vdd vss
XMn out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives tap 0, 16 leg inputs or rx_clktree
XMp out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends strobe_delay_driver
