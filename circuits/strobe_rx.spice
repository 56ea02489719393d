* strobe_rx: differential strobe to a full-swing single-ended clock
.subckt strobe_rx inp inn out vdd vss
* junctions of every MOS: diffusion length 0.34 um, as = ad = w * 0.34 um, ps = pd = 2 * (w + 0.34 um)

* input inverters, one on each leg
* The driver swings the pair rail to rail, so plain inverters see full-swing edges. A
* threshold away from mid-rail makes one leg late and the other early, and the
* cross-coupled pairs below average the two, which keeps the duty error small at
* every corner and temperature (the self-biased amplifier this replaces reached 155 ps
* at ss and -40 C).
XMa1n xa inp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3 fF on each channel leg
XMa1p xa inp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb1n xb inn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb1p xb inn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* first cross-coupled pair
XMcan xb xa vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ under half the input inverter, so it pulls the legs together without latching
XMcap xb xa vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMcbn xa xb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMcbp xa xb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* second stage and its pair
XMa2n ya xa vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ taper of 1.5 towards the output inverter
XMa2p ya xa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMb2n yb xb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMb2p yb xb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMdan yb ya vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a third of the stage, as in the first pair
XMdap yb ya vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdbn ya yb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdbp ya yb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwy ya vss 1f $ 5 um of Metal1 at 0.2 fF/um on each leg
Cwyb yb vss 1f

* output inverter
XMon out yb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the delay line's first stage
XMop out yb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends strobe_rx
