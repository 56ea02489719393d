* rx_slicer: StrongARM latch with NMOS and PMOS input pairs and a set-reset output latch
.subckt rx_slicer in ref ck q qb vdd vss

* local inverted clock for the PMOS half
XMckn ckb ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ ckb only drives the PMOS tail and the sp/sn clears
XMckp ckb ck vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ rises fast enough to end the PMOS half with the precharge

* NMOS input pair, carries ref above about 40 % of VDD
XM1 p in tn vss sg13_lv_nmos w=5.6u l=0.25u ng=2 as=1.904p ad=1.064p ps=12.56u pd=6.36u $ L=0.25 for the cold mid-rail, width held to 12 fC of kickback at ff
XM2 n ref tn vss sg13_lv_nmos w=5.6u l=0.25u ng=2 as=1.904p ad=1.064p ps=12.56u pd=6.36u $ matched to XM1
XMtn tn ck vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ holds tn within about 50 mV of ground

* PMOS input pair, carries ref below about 60 % of VDD
XM3 sp in tp vdd sg13_lv_pmos w=9u l=0.13u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u $ enough for 5 mV at ref 29 % when cold, less input cap than 12 um
XM4 sn ref tp vdd sg13_lv_pmos w=9u l=0.13u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u $ matched to XM3
XMtp tp ckb vdd vdd sg13_lv_pmos w=9u l=0.13u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u $ same width as the pair
XMrs1 sp ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears sp within the precharge
XMrs2 sn ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to XMrs1

* PMOS half steers the discharge of p and n
XMi1 p sn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sets the low-ref gain, little load on p at mid-rail
XMi2 n sp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XMi1

* regenerative latch
* When cold at mid-rail x and y settle near 0.6 V, where both latch devices are near threshold.
* Regeneration there is set by the load on x and y, so the latch and everything on x and y is small.
XM5 x y p vss sg13_lv_nmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ L=0.2 for more current when cold
XM6 y x n vss sg13_lv_nmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ matched to XM5
XM7 x y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ restores the losing side
XM8 y x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matched to XM7

* precharge while ck is low
* p and n must reach full VDD. An NMOS precharge to VDD less a threshold ends in subthreshold and
* leaves p and n apart by the previous decision, which cost 155 ps of aperture at ss.
XMr1 x ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ recharges x within the precharge at ss
XMr2 y ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ matched to XMr1
XMr3 p ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ at 0.3 um the aperture at ss rose to 82 ps
XMr4 n ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to XMr3

* Buffers give x and y a load that does not depend on the previous decision.
XMbx1 xb x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak NMOS puts the threshold above mid-rail, so xb rises early
XMbx2 xb x vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ small load on x
XMby1 yb y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to XMbx1
XMby2 yb y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ matched to XMbx2

* set-reset output latch: drivers and keeper
XMo1 q x vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ x falling sets q in one stage, small load on x
XMo2 q yb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives the demux input and its wire, no stronger than XMo1
XMo3 qb y vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matched to XMo1
XMo4 qb xb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matched to XMo2
XMk1 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum keeper, holds q through the precharge
XMk2 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum keeper
XMk3 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to XMk1
XMk4 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to XMk2

* wiring inside the cell
Cwx x vss 0.5f $ 5 um of Metal1 at 0.1 fF/um
Cwy y vss 0.5f $ 5 um of Metal1 at 0.1 fF/um
Cwck ck vss 1f $ 10 um of Metal1 at 0.1 fF/um
.ends rx_slicer
