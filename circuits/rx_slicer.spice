* rx_slicer: StrongARM latch with NMOS and PMOS input pairs and a set-reset output latch
.subckt rx_slicer in ref ck q qb vdd vss

* local inverted clock for the PMOS half
XMckn ckb ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ckb falls about 60 ps after ck at ss
XMckp ckb ck vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ rises fast enough to end the PMOS half with the precharge

* NMOS input pair, carries ref above about 40 % of VDD
XM1 p in tn vss sg13_lv_nmos w=6.6u l=0.25u ng=2 as=2.244p ad=1.254p ps=14.56u pd=7.36u $ L=0.25 draws about 3x the current a micron of L=0.13 at mid-rail when cold, width held to 30 fF of input cap
XM2 n ref tn vss sg13_lv_nmos w=6.6u l=0.25u ng=2 as=2.244p ad=1.254p ps=14.56u pd=7.36u $ matched to XM1
XMtn tn ck vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ holds tn within about 50 mV of ground

* PMOS input pair, carries ref below about 60 % of VDD
XM3 sp in tp vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ sees 0.8 V of gate drive at ref 29 %, sized like the NMOS pair
XM4 sn ref tp vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ matched to XM3
XMtp tp ckb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ holds tp near vdd
XMrs1 sp ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears sp within the precharge
XMrs2 sn ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to XMrs1

* PMOS half steers the discharge of p and n
XMi1 p sn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ about a quarter of the pair, sets the low-ref gain
XMi2 n sp vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matched to XMi1

* regenerative latch
XM5 x y p vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ starts near threshold, L=0.2 for more current when cold
XM6 y x n vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matched to XM5
XM7 x y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ restores the losing side
XM8 y x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XM7

* precharge while ck is low
* p and n precharge through NMOS devices to vdd less a threshold, which skips the first
* discharge phase of the usual StrongARM. x and y must then also recharge p and n through
* XM5 and XM6, so their reset devices are sized for that at ss.
XMr1 x ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ recharges x and, through XM5, p within the precharge at ss
XMr2 y ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matched to XMr1
XMr3 vdd ckb p vss sg13_lv_nmos w=0.7u l=0.2u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ small, p only needs to reach vdd less a threshold, same L as XM5
XMr4 vdd ckb n vss sg13_lv_nmos w=0.7u l=0.2u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ matched to XMr3

* Buffers give x and y a load that does not depend on the previous decision.
XMbx1 xb x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter threshold near mid-rail
XMbx2 xb x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ inverter threshold near mid-rail
XMby1 yb y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to XMbx1
XMby2 yb y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XMbx2

* set-reset output latch: drivers and keeper
XMo1 q x vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ x falling sets q in one stage
XMo2 q yb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives the demux input and its wire
XMo3 qb y vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matched to XMo1
XMo4 qb xb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matched to XMo2
XMk1 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum keeper, holds q through the precharge
XMk2 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum keeper
XMk3 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to XMk1
XMk4 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to XMk2

* wiring inside the cell
Cwx x vss 0.5f $ 5 um of Metal1 at 0.1 fF/um
Cwy y vss 0.5f $ 5 um of Metal1 at 0.1 fF/um
Cwck ck vss 1f $ 10 um of Metal1 at 0.1 fF/um
.ends rx_slicer
