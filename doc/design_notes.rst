Design notes
============

Design failures met on the way, each with its cause and fix, and every recorded attempt at a missed limit
with the figure it gave. Figures are from schematic runs unless a note says otherwise.

Channel
-------

Slow field solve
   A uniform 0.1 um grid took 27 s for each solve of the cross-section. A graded grid, fine near the traces and
   growing outwards, takes 1.7 s and moves the coupling ratios by under 0.3 % against a grid of half the pitch.

Ground-plane height
   With the plane 1.2 um under the traces the solved capacitance came to 162 fF/mm. At 1.3 um it is 153 fF/mm,
   near the stated 151 fF/mm. Only the ratios Cm/C and Lm/L are taken from the solve; the self terms stay as
   stated, since the solve gives 181 pH/mm against 329 pH/mm.

Skin branches
   Branch corners at 3, 12 and 48 GHz gave a branch of zero value, whose impedance came out as NaN. Corners at 20
   and 80 GHz give two positive branches fitting the slab model within 0.2 % to 20 GHz.

Loss below the stated figure
   The loss at 1 GHz is 1.33 dB at 4 mm and 2.65 dB at 8 mm, inside the rows but about 5 % under the stated 1.4
   and 2.8 dB. The stated R, L and C alone give 1.326 dB at 4 mm and skin and dielectric loss add about
   0.001 dB, so the difference lies in the stated per-length figures. Current crowding to the strip's edges is
   not modelled.

Transmitter
-----------

Oversized first driver
   Segments of 30/12 um (about 30 Ohm with four on) overshot the bump to 1.33 V and -0.12 V, clamped by the ESD
   diodes, and drew 0.83 pJ/bit. Scaled to 20/10 um with their pre-drivers the overshoot is gone, the eye at ss
   over 8 mm stays at 0.98 UI and the driver with its wire draws 0.756 pJ/bit at tt (serialiser check, 64 bits).

Slow pre-driver
   An input buffer of 1/2 um then 4/8 um took 124 ps to the shared gate node because of its fan-out. Resized to
   1.5/3 um then 6/12 um it takes about 100 ps.

Driver duty error
   After the shrink the pad ran 527/473 ps at tt, because the NOR's stacked PMOS turned the output NMOS on late.
   Widening that stack to 6 um and the output NMOS to 10 um brought it to within about 2 ps.

Bit order
   The flip-flop and latch mux sends its d1 input first, so tx_ser8 crosses its wiring to send d0 first.

Strobe alignment
   A tx_mux2 replica clocked straight from the bench clock leads the data by about 80 ps at tt. The strobe is
   therefore made by tx_strobe, which repeats the serialiser's last-stage clock buffers.

Receiver
--------

Slow first slicer
   The first StrongARM took 330 ps at tt for 300 mV. With a threshold near 0.5 V the slow point is mid-rail, not
   the ends of the Vref range. Wider pairs and tail, an NMOS precharge of p and n, a larger ckb inverter and a
   one-stage output latch bring it to 161 ps at tt and 226 ps at ss.

Output latch following the previous bit
   A NAND set-reset latch straight on x and y loaded them by the held state, so 5 mV decisions followed the
   previous bit. Buffers on x and y and a driver-plus-keeper latch removed the dependence.

Kickback through the source resistance
   On the slicer deck, 5 mV cases at ref 29 % and 71 % resolved wrongly while ``in`` had 200 Ohm and ``ref``
   100 Ohm of source, because about 10 fC of kickback dropped 10 mV more on ``in``. The deck now gives both
   100 Ohm. In the lane, pad_esd_rx's series resistor (about 290 Ohm) sees the same kickback, so the effective
   threshold shifts with the data; the lane's Vref code absorbs the common part.

Late recharge at ss
   Without a precharge of p and n, a 300 mV decision at ref 71 % resolved wrongly at ss because y could not
   recharge p and n through the latch in time. The NMOS precharge and 1.5 um x and y resets fixed it.

Vref settling and ripple
   A 3 kOhm ladder with 4/8 um switches and 20 pF settled with a time constant of about 100 ns at ss, since the
   switches have little gate drive near mid-rail. At 1.5 kOhm with 16/32 um switches it settled in 120 ns but
   rippled 8.4 mV. The ladder is now 755 Ohm with 32/64 um switches and 40 pF, settling in 119 ns at ss with
   2.9 mV of ripple. It draws 1.6 mA at tt, about 106 uW a pin over 18 pins.

Slicer cost
   At tt the slicer takes 185 fJ a decision from its own supply and 47 fJ at its clock pin (ref 50 %,
   300 mV), against the 0.05 pJ a bit that the energy budget gave the slicers. That is about 90 fJ less than
   the longer-pair slicer. It puts 33 fF on the strobe tree at tt and 35 fF at ff, and at most 11.9 fC of
   kickback on ``ref`` and ``in`` (ff, ref 71 %). Clock-to-q at ss for 300 mV at ref 29 % is 266 ps.

Small inputs near a data edge
   On the overdrive sweep, with the data changing 80 ps after the strobe edge, the slicer decided 4 of 54 bits
   of 5 mV wrongly at tt, 7 at ss and 11 at ff, and none at 20 mV or more. On its own deck, with inputs settled
   before the edge, it resolved every 5 mV case. The aperture term of the timing budget has to be checked
   against this once the model exists.

Longer NMOS pair for the cold mid-rail
   SG13G2's lv NMOS has a strong reverse short-channel effect, so near threshold an L of 0.2 to 0.3 um draws
   three to four times the current a micron of L=0.13 does when cold, while the PMOS loses current with L.
   We tried this on the slicer deck at ss, 1.14 V, -40 C (``kobus.slicer.characterise``, schematic), where
   the old slicer got 5 mV at ref 50 % wrong. The figures are the worst 5 mV clock-to-q at ref 50 %.

   ================================================  ==========  ==============
   Change from the old slicer                        5 mV, 50 %  input cap (fF)
   ================================================  ==========  ==============
   pair 8 um at L=0.25                               470 ps      31.9
   pair 6 um at L=0.3                                507 ps      29.9
   pair 8/0.25, XM5, XM6, XMr3, XMr4 at L=0.2         440 ps      31.5
   pair 8/0.25, XM5 and XM6 at L=0.3                 434 ps      32.1
   pair 7/0.25, XM5, XM6, XMr3, XMr4 at L=0.2         439 ps      30.0
   pair 6.6/0.25, XM5, XM6, XMr3, XMr4 at L=0.2       453 ps      29.0
   ================================================  ==========  ==============

   The last row was the slicer in the tree until p and n were precharged to full VDD (see the next notes).
   The gain stopped at about 440 ps because the pair was no longer the only slow device. With p and n
   precharged to VDD less a threshold, XM5 and XM6 started the decision near threshold too, and x and y then
   fell at about 1 V/ns for the first 300 ps at 5 mV. A wider 4 um latch pair at L=0.3 with 3 um PMOS gave
   463 ps, and a smaller 4 um tail 483 ps. The present slicer keeps L=0.25 for the pair at 5.6 um and
   resolves 5 mV at ref 50 % in 427 ps at this corner. With the present latch, 4.8 um at L=0.3 took 442 ps and
   6.6 um at L=0.2 431 ps. A 7 um pair at L=0.2 took 420 ps but put 12.6 fC of kickback on ``ref`` at ff.

Overdrive sweep
   With the present slicer, ``kobus.rxclock.characterise`` gives demux_ok = 1 at ss (setup 505 ps, hold
   337 ps) and ff (505 ps, 415 ps), where the longer-pair slicer gave 516/317 ps and 505/407 ps. On
   ``kobus.rxclock.overdrive_sweep`` the 20 mV, 100 mV and full-swing channels pass at ss and ff. At ss the
   5 mV channel fails with 10 slicer errors in 54 decisions (4 for the longer-pair slicer, 10 for the old one).
   At ff the run stops with "no slicer output edges", because both slicers of the 5 mV channel decide 0
   every time. Each data source on that deck is 200 Ohm with no decoupling, while ``ref`` has 100 Ohm and
   2 pF, so the kickback moves the data node and not ``ref`` during the decision. At ff that is more than
   the 5 mV overdrive. With a 20 Ohm data source the ff sweep passes every channel, and the 5 mV channel
   has 5 slicer errors in 52 decisions. The lane sees the same effect through pad_esd_rx (see Kickback
   through the source resistance).

Double-tail attempt
   A double-tail latch was tried at the same corner: the pair drains precharged to VDD by PMOS on ck, the PMOS
   half steering them as before, and a latch with a PMOS tail on ckb reset low through NMOS gated by the pair
   drains. At ref 71 % the drains fell within 40 ps, before ckb had turned the latch tail on, so both sides were
   released together and the 71 % cases failed. At 50 % the latch settled near mid-rail, where both of its
   devices are near threshold when cold, and 5 mV took 578 ps. It was dropped for lack of time, not because
   the topology cannot work. It needs the latch tail on before the first stage discharges.

Aperture at the eye edge
   The aperture deck (``model.characterise.aperture`` with 28, 100 and 300 mV, a search from -250 to +350 ps
   in 8 rounds, schematic) gave the longer-pair slicer 18.8 ps at tt and 14.1 ps at ff but 155 ps at ss. At ss
   its 28 mV flips sat 85 to 102 ps before the clock edge while 100 and 300 mV flipped 43 to 53 ps after it.
   That slicer remembered the previous input through the precharge. While ck was low tn floated, and p and
   n shared charge with it through the pair, so the side with the larger gate drive ended lower. The NMOS
   precharge of p and n was in subthreshold by then and did not restore the difference. Every longer pair
   made it worse (134 to 156 ps), and an equaliser between p and n on the old slicer only reached 109 ps.

   The slicer now precharges p and n to VDD through PMOS devices on ck, which removes the memory. It gives
   9.4 ps at tt, 7.0 ps at ff and 28.1 ps at ss, and every flip now sits 22 to 58 ps after the clock edge.
   XMr3 and XMr4 must finish the precharge at ss. At 0.3 um the 28 mV fall flipped 28 ps before the edge
   again and the ss figure rose to 82 ps. Clearing tn during the precharge was not tried, because with p and
   n held at VDD it would draw current through the pair for the whole precharge.

Precharge of p and n to VDD
   The full-VDD precharge brings back the first phase of the usual StrongARM, in which p and n fall by a
   threshold before XM5 and XM6 conduct, so on its own it made the cold crossing slower. At 5 mV and ref 50 %
   x and y then settle together near 0.6 V, where both latch devices are near threshold when cold, and
   their difference grows with a time constant of about 100 ps. That time constant is set by the load on x
   and y, so the latch, the x and y buffers and the output drivers were made small. The buffer NMOS is the
   weaker device, which puts its threshold above mid-rail so the set-reset latch starts early.

   Kickback and cold speed both grow with the pair's gate area, because the pair's channel forms from ``in``
   and ``ref`` when tn falls. With the small latch, ref 71 % at ff gave 11.8 fC at 5.6 um, 13.1 fC at
   6.2 um and 14.8 fC at 7 um, against 450, 431 and 411 ps at the cold crossing. The pair is 5.6 um to stay
   under the 12 fC the DAC's decoupling is sized for.

   The figures below are the worst 5 mV clock-to-q at ref 50 % at ss, 1.14 V, -40 C
   (``kobus.slicer.cold_decision``), the aperture at ss (as above) and the worst kickback at ff
   (``kobus.slicer.characterise``), all schematic.

   ==========================================================================  ======  ========  =========
   Slicer                                                                      cold    aperture  kickback
                                                                               (ps)    ss (ps)   ff (fC)
   ==========================================================================  ======  ========  =========
   longer-pair slicer, NMOS precharge of p and n                               453     155       12.3
   PMOS precharge of p and n (1 um), other sizes unchanged                     505     63
   as above, 1 um latch PMOS, 2 um PMOS drivers, 0.7/1.5 um buffers, 2 um XMi  472
   as above with 1 um XMi                                                      464     33
   as above with 0.4 um buffer NMOS                                            455
   as above, 8 um pair, 2 um latch NMOS, 9 um PMOS pair, 1 um XMr1 and XMr2    402     23        16.8
   5.6 um pair, small latch and output stage, 0.3 um XMr3 and XMr4             421     82        11.9
   as above with 0.5 um XMr3 and XMr4 (the slicer in the tree)                 427     28        11.9
   ==========================================================================  ======  ========  =========

   The 8 um row also put 41.3 fF on the clock at ff. The slicer in the tree saves clock load with a 1.5/3 um
   ckb inverter and a 9 um PMOS tail, since ckb no longer drives the precharge of p and n.

Lost DAC codes
   Notes that ngspice wrote on stderr merged into printed levels and lost a code. The DC deck writes each level
   to a file of its own instead.

Strobe path
-----------

Pulse lost at the longest code
   With 16 load units on each of 17 nodes, the loaded edges at code 255 no longer fitted the 500 ps half
   period at tt and the pulse vanished. The line now has 8 units on each of 32 nodes, which about doubles the
   insertion delay.

Rise and fall apart at ss
   At ss, code 255 delayed rising and falling edges 44 to 54 ps apart. Part was strobe_rx's own duty error of
   40 ps, which the slow chain amplified; an NMOS-heavy output inverter in strobe_rx cut that to under 4 ps. The
   rest came from a P/N ratio of 2.0 in the stage, and a ratio of 2.6 brought it to 0.2 to 3 ps at the ends of
   the line. The schematic subset run still shows 11.7 ps at code 16 at ss, over the 10 ps aim.

Flat wrap step
   The step from code 239 to 240 was about zero (-0.47 ps) at tt, because the last loaded node drove the
   output inverter instead of a stage like the others. Two tail stages whose slots are always off now follow
   it, and the step is 6.4 ps rising and 5.2 ps falling.

First edge after the operating point
   At the operating point the off units' plates sit at ground on nodes that start high, and the first falling
   edge drives them below ground, so the first edge was about 300 ps off. The delay deck discards the first
   cycle and measures the second rising and falling edges.

Time step of the delay deck
   A 20 ps limit on the time step gave about 3 ps of noise on the steps and 50 ps made them meaningless. The
   deck uses 10 ps (about 1 ps of noise).

Ratio of the step across corners
   A plain inverter stage gave steps 2.6 times larger at ss than at ff, which cannot give 1 ns at ff and 10 ps
   at ss together. An rppd of about 550 Ohm in each stage brings the ratio to about 2.1 (8.5 ps at ss against
   1 ns at ff).

Large insertion delay
   Code 0 of the delay line is 1.15 ns at ff, 1.47 ns at tt and 1.97 ns at ss, and strobe_rx and rx_clktree
   add about 0.45 ns at tt. That is about three times the 750 ps of untracked delay that the timing budget
   assumed, so supply noise moves the strobe about three times as far (about 70 ps per 25 mV instead of 25).
   The model's budget now charges it from a supply-step deck at the trained code: 3.27 ps/mV at tt and
   5.35 ps/mV at ss (``blocks``, schematic), so 82 ps and 134 ps for 25 mV of supply noise.

Cost of the delay sweep
   One short transient a code costs 8 to 13 CPU seconds, so all 256 codes take 45 to 57 CPU minutes a corner.
   The ``blocks`` and ``lane`` benches measure 36 codes (``kobus.delayline.SUBSET``): both ends, both codes of
   every tap change, and the fine steps 0 to 1, 16 to 17, 17 to 18 and 254 to 255, all in one transient
   (see "Delay line runs" under Bench runs). The steps repeat every 32 codes within 0.2 ps in the sweep at tt,
   so the steps inside the other tap intervals are the same fine steps and are not measured at every corner.

Duty error of strobe_rx when cold
   At the crossing of ss transistors, 1.14 V and -40 C, the self-biased amplifier of strobe_rx delayed
   rising edges by 305 ps and falling edges by 435 ps, which is 155 ps of duty error against 4 ps at the
   locked ss corner, because the amplifier's output no longer centred on the output inverter's threshold.
   Two inverter legs joined by weak cross-coupled pairs replace it. The strobe_rx deck gives 1.7 to 2.7 ps
   of duty error at tt, ss, ff and all four crossings, and 151 ps of delay at tt against 164 ps.

The entries above belong to the untapped line of 34 loaded stages. The design review replaced it with a line
of 17 buffer taps and a 16-leg interpolator, and the entries below belong to that line.

Rise and fall apart with one buffer stage after the mux
   With a single inverter after each mux node, the mux node and the mixing node x both rose on the same strobe
   edge and their errors added, 41 ps at ss. A two-stage mux buffer makes x move against the mux node, so each
   strobe edge meets one slow pull-up and one slow pull-down.

Mux node too slow at ss
   With equal stacks of 0.6/1.2 or 1.2/2.4 um the nine tristates' own drains were most of the mux node's load
   and its edge took 300 to 430 ps at ss, too close to the 500 ps half period. Wide input devices with narrow
   enable devices (2/4 and 0.8/1.6 um) brought it to about 230 ps on the schematic.

Rise and fall drifting along the chain
   A disabled tristate's gate loads its node differently on rising and falling edges. On the taps alone that
   moved rise against fall by 0.2 to 0.5 ps a tap (up to 8 ps over 16 taps). An identical disabled tristate on
   every middle node cancels it.

First tap interval long at ss
   The 1/2 um input inverter drove tap 0 more slowly than a stage drives the other taps, and the first interval
   was 144 ps against 114 ps at ss, with steps near 9 ps. Two drivers after the input inverter fix it, for 22 ps
   more insertion delay at ff and 43 ps at ss.

Even and odd legs apart
   With one enable gate of each leg on its select line and the other on a weak local complement, x kicked the
   complement and the odd and even taps differed by 6.5 ps in rise and fall at ss. Both enable gates now come
   from local inverters.

Cap on x
   An x cap of 8 to 10 um a side made the edge at x about 300 ps at ss, and it did not settle within the half
   period. 6 um gives about 220 ps at ss and 100 ps at ff (1.5 tap spacings), which leaves the steps at ff
   least even: 1.7 to 2.1 ps into a tap against up to 5.6 ps inside an interval (schematic, all 256 codes).

Mux nodes coupled in the layout
   The first drawn line ran even_mux and odd_mux side by side on Metal2 along the whole block, 22.9 fF of
   coupling. The two nodes switch one tap spacing apart, so the leading one drove against the other: on the
   extracted line at tt code 15 sat 58 % of the way between its taps instead of 94 %, and the steps at the tap
   changes were 34 ps at tt and 50 to 61 ps at ss (``signoff run signoff/strobe_delay.toml``, codes 0, 1, 15,
   16, 31, 32, 127, 128, 254, 255). A supply wire now runs between the two mux nodes and another between the
   buffered outputs even and odd, which moved to Metal5. The couplings are 0.41 fF and 0.49 fF, x sees 1.2 fF
   from each, and the steps at the tap changes came back to 4.7 to 7 ps.

Mux node pull-up at ss with the drawn wiring
   With about 45 fF of wiring on each mux node the tristates' pull-up could not finish in the half period at
   ss: the node swung from 0.08 to 0.94 V and rising and falling delays were 112 ps apart at code 0 (extracted,
   strobe_delay's own bench). Larger stacks of 3/6 and 2/4 um left 80 ps, because the pull-up stayed the weak
   side. 3/10 and 2/6 um overshot to -77 ps. 3/8 and 2/5 um, with the legs' PMOS at 0.55 um, give rise minus
   fall of 2 to 4 ps at tt, 11 to 17 ps at ss and -8 to -9 ps at ff (extracted, same codes). The 10 ps aim is
   missed at ss; a P/N trim cannot move ss without moving ff the other way.

Minimum MIM
   A cap_cmim of 1.14 x 1.14 um is the kit's minimum side but fails its minimum area (MIM.f, 1.30 um2). The
   stage caps are 1.14 x 1.15 um.

Code jumps with the strobe running
   A jump of many codes moves both muxes at once while legs depend on them. From code 87 to 167 at ff the line
   swallowed two of 68 strobe pulses, and a coarse step of 8 codes at ss narrowed pulses to 275 ps at the
   slicer clock. The sequencer's re-centring probes jump tens of codes while locked. The logic now steps the
   applied code one code a byte clock towards the requested one, and the sequencer's guard starts only once
   it has arrived; a single step never moves a mux that more than one leg uses.

Re-centring slower with the stepped code
   Stepping one code a word clock slowed re-centring, and the logic bench's ``run_near_end_8mm`` (350 ps of
   drift at 2 ps/us with 0.72 times the table's steps) ended with 0.132 UI of setup margin. Stepping one code a
   byte clock gives 0.234 / 0.242 UI there (Icarus on the typical-corner tables).

Code steps with the strobe running
   ``make code-step`` stepped the extracted line between 15 and 16, 31 and 32, and 127 and 128 and back, at four
   phases of the strobe (0, 125, 250 and 375 ps), with the control lines ramping over 50 ps, and measured every
   pulse at the line's output. A kit inverter (sg13g2_inv_2) drove the line and rx_clktree's input inverter
   loaded it. At ss the narrowest high pulse was 456 ps (127 to 128) and the
   widest low pulse 532 ps; at ff 482 to 516 ps. No pulse was cut or swallowed and no edge stopped short of a
   rail (24 CPU minutes a corner, outside CI).

All codes of the extracted line
   ``make delay-sweep`` ran all 256 codes of the extracted line, driven by a kit inverter (sg13g2_inv_2) and
   loaded by rx_clktree's input inverter. At ss the range was 1820 ps with steps of 4.06 to 7.92 ps and rise
   minus fall of at most 17.6 ps (92 CPU minutes); at ff 1073 ps, steps of 2.22 to 5.10 ps and at most 9.2 ps
   (85 CPU minutes). Every step is positive. At tt (commit c2d2637, driven by strobe_rx, as the sweep
   now prints) the range was 1376 ps with steps of 2.97 to 6.25 ps, every one positive, and rise minus fall
   of at most 6.2 ps (77 CPU minutes on a machine loaded by other runs).

Drift against temperature
   ``make strobe-drift`` (commit 191247e) ran the supply-step testbench at the trained 8 mm code (114) and the
   slicer's aperture testbench at tt, 1.20 V, at -40, 25 and 110 C, with the extracted line and the other
   blocks schematic. Before the supply step, the even path from strobe_rx's input to the slicer clock was
   1604.1, 1617.2 and 1644.5 ps and the slicer's sampling delay 40.3, 35.5 and 31.4 ps, so the strobe up to
   the sampling instant moved 0.13 ps per degree from -40 to 25 C and 0.27 ps per degree from 25 to 110 C
   (odd 0.11 and 0.25). The sampling delay falls as the die warms while the path grows, which makes the sum
   nearly flat. The data pin's path from its pad to the slicer input is pad_esd_rx, the same cell that each
   strobe pad passes through before strobe_rx, so it is left out on both sides. At an assumed slew of 2 C/ms
   (a step to 1 W/mm2 heats a 0.5 mm die at about 1.2 C/ms on its own heat capacity) the strobe drifts
   0.55 ps/ms against the data. The run took 116 CPU s in ngspice. Only tt was run.

Clock tree
----------

Slow first tree
   The first tree had 397 ps of insertion, 62 ps of duty error and 200 ps slicer clock edges, because the spine
   driver was too weak for about 870 fF and a pass gate drove a heavy stage. Five-stage paths with the pass gate
   at a light first level and a 2.5, 6, 16, 36 um taper bring it to 283 ps and 6 ps at tt.

Shared input buffer
   The tree's input inverter turned its own rise and fall mismatch straight into 32 ps of even and odd error.
   Resized to 2/4 um it is 4 to 6 ps.

Late complement of the divided clocks
   ck2b lagged ck2 by 120 to 140 ps because it came from a 0.42 um inverter, so the pass-gate flip-flops saw
   both pass gates open. A 1.5/2.5 um complement inverter and cross-coupled pairs bring the skew to 15 to
   20 ps.

Demux sampling late
   The demux first sampled 812 ps after its slicer's clock edge, leaving 245 ps of hold at tt, because the
   divided clock was tapped late through a small inverter. Tapping at the first splitter level with stronger
   flip-flops brings it to about 700 ps.

Reset release window
   The tree's reset synchroniser starts both dividers one strobe period early when rst falls within about
   250 ps after a falling strobe edge at the tree's input. The divider phase is then still fixed for that
   release, but it depends on when the release lands against the strobe. Since the release is asynchronous to
   the strobe, the logic must release rst from the strobe domain or tolerate one period of uncertainty in its
   alignment.

Lane
----

Simulation cost
   The plan assumed about one CPU second a bit. The first whole lane, with 36 whole slicers and a 5 ps step
   limit, took 1293 s for 64 bits (53 ns), about 20 s a bit, spent almost all in evaluating about 2,400 PSP
   devices at 3.7 Newton iterations a time point. The step limit was raised to 20 ps and trtol to 15 (25 % less),
   and 28 of the 36 slicers on the strobe tree became the gate load of their clock devices. A lane run is still
   about 15 CPU seconds a simulated nanosecond at tt, so each run of 312 bits takes tens of minutes.

Lane time-out under load
   Run by hand at ff while a whole CI run shared the 8 cores (load about 10), the lane bench passed its limit of
   90 minutes before the 8 mm lane finished, and signoff stopped it; the 4 mm lane had finished with no error in
   288 bits. On its own a corner's lane takes about 60 minutes (3046 s for the 8 mm run at tt), so CI fits only
   while the three corners' lanes have the cores to themselves, and a 2-core machine cannot run it within
   120 minutes. Cutting the lane's cost (fewer devices in the DAC and the slicers, a shorter settle) comes first
   when the lane is next changed.

Sampling point of the chosen delay code
   The bench places the even clock at the phase of greatest eye height found by its short timing run. At ff the
   eye at the receiver input is flat at the rails over most of the UI, so that phase is ill-defined: for 4 mm it
   fell about 5 ps inside the opening (0.01 UI into an opening of 0.82 UI), against 0.15 UI for 8 mm. The lane
   still carried 288 bits without error at ff over 4 mm, since the slicer decides some tens of picoseconds after
   its clock edge. The centre of the horizontal opening is the better target; training will replace the bench's
   choice, and the bench keeps the present rule until then.

Cost of the lane, second pass
   Measured on one 16 ns window of a 64-bit 8 mm run at tt (ngspice CPU on a shared machine, so the
   iterations a ns are the steadier figure): today's deck 14.5 CPU s a ns and 497 iterations a ns; KLU
   13.0; whole slicers on the victim only 12.2; the deck as a plain testbench 11.6; the trapezoidal method at
   reltol 2e-3 8.9 s and 351 iterations a ns. Every one of these took the same decisions in all 78 demux
   groups, with the eye at the bump within 4 mV and the energy within 0.8 %. A 40 ps step limit, sine bench
   clocks (which changed the bits) and abstol and vntol changes did not help. About 2,040 devices are
   evaluated at every iteration, 538 of them in the delay line and 435 in the DAC, and the delay line's
   stages keep edges in flight all the time, so the step is always set by the error limit. A 304-bit lane
   run now takes 1503 CPU s over 8 mm and 1565 s over 4 mm (0 errors in 290 bits each with the old
   comparison), so the lane bench still costs about 75 to 85 CPU minutes a corner against the 40 aimed for.

Cost of the lane, third pass
   In the whole check with shared block runs (``.ci/run`` on a clean clone, 8 cores) the check took 3541 s
   and 315.5 CPU minutes against 3663 s and 387.7 before. Each corner's block runs were made once, mostly by
   the lane bench, so the lane benches cost 82.1, 75.8 and 87.1 CPU minutes at tt, ss and ff and the blocks
   benches 10.7, 11.0 and 10.2. The transistor lanes themselves took 1490 to 1728 CPU s each for 191 ns of
   352 bits (7.8 to 9.0 CPU s a simulated ns), about 50 to 57 CPU minutes a corner, so the 40 CPU minutes
   aimed for a lane bench cannot be reached by sharing or scheduling. Sending 336 bits, which would still judge
   256 but leave no word in hand should a corner align later, would save about 4 % and was not run. The rest needs fewer devices
   evaluated at each step, and the delay line (538) and the DAC (435) are the largest, both on the data path.
   A second whole check, after unused serialiser code was removed, gave the same figures in 3816 s and 339.9 CPU minutes (lane benches
   86.7, 82.7 and 93.1, lanes 1549 to 1825 CPU s each) under a different load on the machine. ``lane_cpu``
   stays in ``signoff/pending`` with these figures.

Gear damping in the lane
   At reltol 1e-3, trtol 15 and 20 ps steps, the gear method made the slicer clocks 38 ps late and the bump
   6 ps late against a reference at reltol 1e-4 and 5 ps steps, so the lane's hold read 0.185 UI where the
   reference gives 0.26. The error adds up over the delay line's 34 stages. The trapezoidal method at reltol
   2e-3 leaves 12 ps and 2.5 ps. Part of the 0.14 UI of the first lane review's finding on the sampling
   point was this error.

Strobe start-up
   At the operating point tx_strobe holds both strobe legs at the supply, so strobe_rx sees no difference at
   its input, and the present receiver starts with its output low. On the ss lane deck (8 mm, strength 2,
   Vref code 31, delay code 30, 6 ns, schematic with strobe_delay extracted) the deck's element order does
   not change that: as landed, with strobe_rx's instance first, and with the delay line and the clock tree
   first, the first ck_even edges come at 3891.4 and 5001.5 ps and the first ck_odd edges at 4555.5 and
   5531.8 ps, the same to 0.1 ps. An earlier receiver settled high or low by the element order, and its
   slicer clocks landed 30 to 39 ps apart between the two starts. The legs are still equal at reset, so a
   new receiver must be checked for the same hazard. Only ss was checked. Edges reported at review for
   strobe_rx first (3887.6 and 4997.5 ps) are 3.8 ps earlier than all three runs here; that run's bits or
   cells differ in some way that was not traced.

Stop time of the lane
   The old stop, 4 ns after the last bit, ended before the last demux group was taken, which happens about
   5.4 ns after its bit at tt. A 10 ns tail leaves 2.1 ns to spare at tt, 2.5 at ss and 2.8 at ff.

Bits for the gearbox
   Replayed through rx_gearbox, a 304-bit run at tt aligned on sent word 3, and its last word came out
   wrong because the run ended before the word's last demux group was written. The lane sends 352 bits and
   judges sent words 4 to 20 (272 bits), which leaves one word in hand should a corner align later.

Model against the lane, attempt 1
   In the first whole check with trained codes (``signoff run`` on a clean clone, 352 bits a lane) the
   model's eye at the RX bump over 8 mm came out 16.0 % lower in height and 28.4 % off in width against the
   transistor lane at tt, 5.8 and 17.3 % at ss, and 4.0 and 4.4 % at ff. At tt the sequencer trains to one
   segment, whose slow edge makes the width depend on the exact pattern, and the superposed edge responses
   do not reproduce it. With four segments on an older lane the two agreed within 0.04 % and 2.1 %. The
   width row stands in ``signoff/pending`` with this figure.

Sampling point at ff
   In the same run the ff lanes trained to delay codes 131 and 132 and carried 272 bits without error, but
   the lane's own waveforms put the even clock 0.04 UI (8 mm) and 0.02 UI (4 mm) after the previous data
   crossing, where the model placed it near the centre. So the model's composition of the sampling phase
   (launch, flight, strobe_rx, delay table, tree, slicer delay) is off by about 0.2 UI at ff. Not mended
   yet; listed as ``ff_sampling_point``.

Composition check at ff
   Run alone after the whole check, ``blocks`` at ff stopped with an error because the model's crossings at
   the slicer input did not pair up with those of the transistor launch run, which is the same disagreement
   the lane shows at ff. The check is a figure beside the rows, so it now notes that it could not pair them
   and prints no figure, and the bench goes on to the tables, training and margins. That path was not run
   at ff before this commit.

Time limit of the blocks bench
   With the model, its block runs and training added, ``blocks`` costs about 33 CPU minutes a corner, and at
   ff under a whole check's load it had not finished after its 40-minute limit, so every blocks row at ff
   gave no value. The limit is now 90 minutes.

Model against the lane, attempt 2
   We compared the model's bump with the transistor lane's edge by edge on the same bits, recomputed from the
   waveforms of the whole check in "Model against the lane, attempt 1" (schematic, 352 bits, trained codes),
   with the model rebuilt from that run's own block runs. At tt and ss neither the launch, the neighbours nor
   the eye measurement was at fault. At tt every edge that followed a single bit crossed Vref about 40 ps earlier in
   the lane than in the model, while edges after two or more bits agreed within about 10 ps, so the lane's
   crossings spread over 150 ps and the model's over 60 ps. tx_driver alone behind a kit buffer (48 bits over
   8 mm at tt, a schematic run made for this note) did the same at strength 1 and not at strength 4. One segment is current-limited for most of an edge, and
   after a short run it does not add to the line's state the way its step response does. The model therefore
   has a further block run, ``history``, in which tx_driver at every length and strength sends pulses of 1, 2
   and 3 bits between settled levels through the step deck's kit buffer. Each edge after such a run gets the
   difference between that run and the superposed step responses. The run costs 218 CPU s at tt, 265 s at ss
   and 249 s at ff. The peak-distortion eye of the margins uses them too (see "Pulse history in the worst-case
   eye").

   ====== ========== ================ ================ ================
   Corner Strength   Height error     Width error      Width error
          (8 mm)     attempt 2 (%)    attempt 1 (%)    attempt 2 (%)
   ====== ========== ================ ================ ================
   tt     1          12.9             28.4             9.0
   ss     2          3.8              17.3             9.9
   ff     1          4.1              4.4              3.3
   ====== ========== ================ ================ ================

   In the next whole check (``.ci/run`` on a clean clone, with the strobe runs below in place and the lanes at
   the codes trained on the mended model) the transistor lanes gave height and width errors of 14.4 and
   10.1 % at tt, 4.2 and 9.9 % at ss and 5.8 and 5.6 % at ff, and the width row left ``signoff/pending``.

   The height errors of attempt 1 were 16.0, 5.8 and 4.0 %.

Sampling point at ff, mended
   The model's data launch was half a UI late at ff. The launch run paired each transition of its pattern with
   the nearest crossing of tx_ser8's output, measured from the pad's nominal bit start. At ff tx_ser8 switches
   283 ps before that start (214 ps at tt, 112 ps at ss), which is past half a UI, so the transitions
   followed by another one bit later were paired with the next bit's crossing, and the median of the two
   groups put the launch at 422 ps where it is 172 ps. The model then centred the even clock on the data
   crossing, which is where the lane sampled. The launch is now taken from the ck1 edge that launches each bit,
   with the crossings' phase within a UI found first and the whole UIs from the pattern. Against the lane's
   own waveforms over 8 mm at ff, the model's crossings at the bump and at rx_in were 249 and 242 ps off
   before and are 1 and 8 ps off now, and the composition check against the launch run pairs its crossings
   again (median 2.3 ps). Figures are recomputed from the waveforms of the whole check in "Sampling point at
   ff" (schematic).

   The slicer clocks still land later in the lane than the model composes them, at every corner. The table
   gives the even clock edge after the preceding data crossing at rx_in, both at the lane's trained codes.

   ====== ====== ============ ============ ============ ================
   Corner Length Lane (UI)    Model,       Model,       Even clock,
                              before (UI)  now (UI)     model less lane
   ====== ====== ============ ============ ============ ================
   tt     8 mm   0.515        0.380        0.380        -64 ps
   tt     4 mm   0.507        0.404        0.404        -60 ps
   ss     8 mm   0.435        0.375        0.375        -34 ps
   ss     4 mm   0.440        0.376        0.376        -34 ps
   ff     8 mm   0.077        0.435        0.936        -79 ps
   ff     4 mm   0.042        0.443        0.945        -59 ps
   ====== ====== ============ ============ ============ ================

   The model takes the strobe's flight and strobe_rx's delay in place from the launch run at strength 4, but
   the lane's strobe drivers run at its trained strength (1 at tt and ff, 2 at ss over 8 mm). A launch run at
   strength 1 (tt, 8 mm, a schematic run made for this note) gives strobe_rx in place 225 ps against 133 ps, because its input edges
   are slow, and a flight 39 ps shorter than the strength-4 calibration gives. With those figures the
   model's even clock over 8 mm at tt is 11 ps early against the lane instead of 64 ps, about the 12 ps that
   the trapezoidal method leaves in the lane. The strobe runs in "Strobe at the trained strength" now measure
   the strobe at every strength that training can choose.

16 mm lane
   The ``lane16`` bench makes its own block runs over 16 mm only (the driver's history and crosstalk runs,
   the strobe's flight at every strength, and the launch run through 16 mm), so the decks that named 4 and 8 mm
   take their lengths now. The launch deck wired ``channel_8mm`` in and failed on the first run
   ("unknown subckt"), so it instantiates a ``launch_channel`` that its generated cells wrap. The strobe flight
   deck held eight fixed paths, so its paths are generated for the lengths of the run. Its first run at
   16 mm then failed on reading ("no vector 'v(qp16_1)'"), because ``wrdata ... all`` names the saved columns
   without ``v()``; the reader now asks for the bare node names, as the history and crosstalk runs do.

Strength 1 over 16 mm at ss
   The first ``lane16`` run at ss stopped in the strobe run: at 1 segment over 16 mm strobe_rx's output did not
   follow the strobe at all, and the rerun found the step responses at that strength still moving at the end of
   their 1.8 ns window (5.05 % of the swing against the 5 % allowed). Training cannot use such a strength, since
   the slice has no clock there, so the characterisation now records a strength whose strobe is lost, or whose
   edges do not settle in the window, as unusable over that length, with its reason in the bench's log. The error
   table fails every window at an unusable strength, the minimum-strength rule skips it, and a length with no
   usable strength still fails. At 4 and 8 mm, where either would have stopped the bench before, every
   strength was usable at every corner in the whole check of commit 8c7237f. In the whole check of commit fddb6be only 1 segment over 16 mm
   at ss was unusable, and the 16 mm lane (schematic, extracted delay line, 240 bits sent, 144 compared)
   carried every bit at every corner at strengths 2, 3 and 2 (tt, ss, ff), with its own setup and hold at the
   sampling instant 0.353 / 0.355, 0.367 / 0.316 and 0.484 / 0.423 UI and the model's 0.178 / 0.218,
   0.192 / 0.180 and 0.346 / 0.359 UI. The bench cost 21.6 to 22.4 CPU minutes a corner, under its aim of 35.

Crossed corners
---------------

Slicer at mid-rail when cold
   At ss, 1.14 V and -40 C with the reference at 50 % of VDD, the old slicer got 5 mV wrong or never
   decided, took 495 to 506 ps for 20 mV and 376 to 404 ps for 50 mV. Both input pairs are near threshold at
   mid-rail when cold. The slicer now has its NMOS pair at L=0.25, the latch NMOS at L=0.2, p and n
   precharged to full VDD and a small latch (see the Receiver notes). ``kobus.slicer.characterise`` at this
   crossing (schematic) resolves every case, and 5 mV takes 406 ps at ref 29 %, 427 ps at 50 % and 369 ps at
   71 %. The blocks bench at ss runs the 50 % case alone (``kobus.slicer.cold_decision``) for the project's
   rows ``slicer_cold_resolves`` and ``slicer_cold_decision``. The second allows 450 ps, since q must be set
   before the clock falls about 500 ps after its edge, and the demux captures it 620 ps or more after the edge.
   The first mend (longer NMOS pair only) took 453 ps there.

Vref settling when cold
   At the same crossing the DAC settled in 151 ns rising and 90 ns falling, inside the 160 ns of the
   project's row. The blocks deck gives each step 120 ns and so reports such a step as never settling;
   the crossed-corner run lengthens the segment to 300 ns.

Stop time of the delay deck
   The first crossed run of the delay line at ss and -40 C lost the second falling edge from code 15 on.
   The deck stops each code's run at the previous code's delay plus 0.6 ns, and the subset jumped from code
   3 to 15. A margin of 2.5 ns gave every code: 2251 ps of range and steps of 8.1 to 9.4 ps.

Logic
-----

Slow PRBS7 in Icarus
   The first PRBS7 maps were 127-step unrolled function loops per pin, and the whole slice simulated 22 word
   clocks a second. The words are now chunked 6-bit XOR nets with a second generator 31 bits ahead for the
   checker, and a whole 8 mm training (7558 word clocks on the synthetic table) takes 9 to 14 s.

Lost Vref blanking
   The measure task cleared the flag that the Vref write raised in the same clock, since the last
   non-blocking write wins, so Vref writes got only the 8-word guard. On the 4 mm synthetic table the search
   found Vref 19 to 32 instead of 19 to 45. Now every guard compares Vref and strength with the values of
   the last window and extends itself to 20 words on a change.

Testbench ck4 high time
   With a 4 ns high time on an 8 ns ck4 period, a probe that moved the strobe 150 ps earlier removed one
   ck4 edge, the ring skipped a group, and every re-centring ended in a retraining (6 in 240 us). The
   testbench's ck4 is now high for 2 ns.

Byte capture at time zero
   The testbench missed the byte captured at t = 0, so the slicer model read bytes one late and found about
   880 errors at delay codes 112 to 128 that the table marks passing. Bytes are now indexed by capture time.

Deep search logic
   The run searches in train_seq were nested 32-step combinational loops and the aligner a 64-deep priority
   chain. Runs are now tracked as results come in, and the aligner ORs the matching positions, since only
   one position can match two words in a row.

A hung sequencer counted as a tool error
   With re-centring stepping the wrong way (the planted fault ``recentre_sign``), the sequencer was still
   retraining when the testbench's bounded run ended, and the bench reported a tool error and exited 1, so
   the fault gave no value rather than a failure. A sequencer that is still busy at the end of its bounded
   run is now a failed case.

Vref search judged at the wrong delay code
   On the case remade on the extracted delay line, ``vref_settling_8mm`` found Vref 0 to 61 and was judged a
   miss against the table's passing range at the final centre code (0 to 60). The sequencer's last Vref search
   runs before the fine centring, at a delay code whose column passes at 61, and a training with no DAC settling
   finds 0 to 61 as well. The case is now judged against a training of the same table with an instant DAC
   (``vref_instant_8mm``), which is what the settling must not change; by hand on the remade case both find 0
   to 61. The bench also rewrote its memh tables only when they were missing, so a run by hand after the case
   changed trained on the old tables; it now writes them every run.

Training in Verilator
   An 8 mm training took 5 to 9 s of CPU in Icarus and a drift case about 55 s; in Verilator they take 0.1 to
   0.2 s and under 1 s, after a build of about 23 s once per workdir. Verilator runs a delayed nonblocking
   assignment in an initial block as a blocking one, which stalled the testbench's strobe loop at every
   divider edge, so the divider outputs are now scheduled from an always block woken by an event. The trace's
   cycle column also came out one word apart in the two simulators: the run block read ``word_index`` at the
   same picosecond as the latency monitor steps it, and now reads it a picosecond later, which keeps the
   Icarus value. All 36 trainings of the logic bench now give the same result file and trace in both. The
   reset test and the other small testbenches stay in Icarus.

Mission words judged by the PRBS checkers
   With PRBS traffic off, training ended after about 4,450 word clocks and the slice then sent the
   controller's DBI-encoded words, but each pin's locked checker still compared them with its generator.
   Every traffic window failed, the sequencer retrained, and it never stopped, since each slip cleared the
   watchdog's count. Traffic windows are now judged only while PRBS is sent. With mission data on, only a
   probe can find a slip, and the probes run only in a pause that the controller grants, so the slice also
   counts the words carried since the codes were last checked and raises a STATUS bit past DRIFT_BUDGET.

An edge stored at a passing code
   After the Vref recheck the run can widen. On the 8 mm typical table of the whole check it grew from 89..136
   to 82..136, and the low edge's seek started at 85, which passed at once, so 85 was stored and the centre
   moved by a code. Each edge walk now goes outward until a code fails and then back. The case
   ``recheck_widens_8mm`` widens the run at the rechecked Vref by 7 codes below, and every training case judges
   the stored edges against the table's own run.

First mission word after a pause
   The bus-inversion recurrence started from the last mission word, while the wire had carried PRBS since,
   so the first bit-time after training or a pause could toggle more than 4 pins with its DBI pin. The
   encoder now starts from the last bit-time on the wire, whatever was sent.

Icarus miscounts a difference of an array element
   ``$countones(a ^ b[i])`` with ``b`` an unpacked array gave 10 for two equal 9-bit values, so the first DBI
   case counted 12 transitions on 9 pins. The difference is now taken into a variable first.

The testbench read STATUS in the step of a register write
   The controller's monitor read STATUS at the negative edge, in the same step as the last CONTROL write
   moved the bus back to STATUS, and saw CONTROL's DBI bit as a slip. It now reads STATUS at the positive
   edge, where the bus has settled. The step case had counted its 56 wrong words as words after retraining.

Two cases in one run folder
   Cases now run side by side, and two of them (``train_4mm`` and ``insertion_4mm_0of8``) had the same
   settings and so the same run folder, where one deleted the other's trace. Each case now runs in a folder
   named after it.

Logic bench CPU
   In the whole check before this change the logic bench took 865 s of wall time for 37 cases in Icarus. Its
   50 cases now take 37 s of wall time on 8 cores, four at a time, with 27 CPU s for the Verilator build and
   11 CPU s for all the training runs (by hand, ``python3 benches/logic_bench.py``).

``make lane`` from a fresh clone
   The bench targets installed the packages and wrote the channels but did not draw the line, so every lane
   row of a fresh clone reported that build/gds/strobe_delay.gds was missing. ``blocks`` and ``lane`` now
   depend on ``layout``. ``make lane`` in a fresh clone of that change (commit 549c056, empty HOME, training
   still in Icarus) drew the line and measured every lane row at tt in 50 minutes of wall time and 117 CPU
   minutes: 0 errors in 272 bits over 8 mm and over 4 mm (extracted line, other blocks schematic), codes
   1, 30, 113 and 1, 31, 121, eye at the RX bump 809 mV and 0.68 UI, latency 4 word clocks on both channels.
   ``make blocks`` in a fresh clone of commit bbe6717 (training in Verilator) met every blocks row at tt in
   28 minutes of wall time and 47.2 CPU minutes, with nothing to share through ``build/runs``; its two
   trainings took 0.11 and 0.16 CPU s and trained to 0.217 / 0.232 UI over 8 mm and 0.336 / 0.341 UI over
   4 mm (model).

Latency judged on a word taken during a probe
   With the slicer's second mend the typical case trains in 4,576 word clocks over 8 mm instead of 4,421, and
   two drift cases (``drift_step_4mm``, ``run_near_end_8mm``) then reported a latency of -1. The testbench kept
   the latency of the last word only, and a word taken while a probe holds the codes at the eye's edge can
   match no word sent, which is expected. Over a run the latency had flipped between 4 and -1 730 times. The
   testbench now counts such words apart (``unmatched_words``) and keeps the latency of the last word that
   matched, and the judges also require that the latency never changed. Both cases pass, with no change.

Re-centring overhead at reset
   At the earlier reset values (RECENTRE_INTERVAL 1,024 words, DRIFT_BUDGET 2,048) a pause lasted 250 word
   clocks over 8 mm (``mission_recentre_granted_8mm`` at commit ce2249d), so a controller that granted every
   pause 8 word clocks after the request lost about a fifth of its word clocks after training. A pause
   probed three codes around each stored edge and then checked the new code, seven measurements of 27 word
   clocks plus the code's walk. Probing the stored edges alone gives the same move for any shift of the run,
   and the pause fell to 135 word clocks over 8 mm and 153 over 4 mm (commit 191247e). With RECENTRE_INTERVAL
   at 32,768 and DRIFT_BUDGET at 49,152, the new case ``mission_recentre_at_reset_8mm`` (every register at
   reset but re-centring on and PRBS traffic off, DBI off, grants after 8 word clocks) paused 405 of 98,763
   word clocks after training over three pauses, 0.410 % against the project's own row of 1 %, and never set
   the unchecked bit. The drift cases keep their interval of 32 words. With the shorter pause,
   ``run_near_end_8mm`` ended its ramp at 0.260 / 0.276 UI instead of 0.199 / 0.336 UI, and the others kept
   their margins. ``mission_step_granted_4mm`` moved its step from 10 to 9 us after training, because at the
   new pause length the step fell inside a pause and no word was carried before the probe found it. It now
   carries 62 words between the step and the probe. ``mission_ramp_refused_8mm`` now writes a DRIFT_BUDGET of
   2,048 for its 2 ps/us ramp. The planted fault ``recentre_sign``, made again on the new lines, fails the
   drift group with three hung cases in a copy.

Training on a quiet eye
   With no supply or thermal noise in the training bands, the model's tables of tt, ss and ff (``quiet_eye``
   group of the logic bench, 8 and 4 mm, the strobe shifted one code at a time across eight) have closed
   regions between eyes of 5 to 8 codes at mid Vref, under the second sweep's step of 8. The sequencer of
   commit 4913874 missed 15 of the 48 cases: 3 ended with no passing point, one took two eyes and the closed
   region between them for one run of 210 codes (4 mm at ss) and 11 trained a strength above the minimum.
   A closed region that falls between two sweep points merges two runs into one, which then touches an end of
   the scan and is rejected, or reaches across a closed region. The second sweep now runs again in finer
   steps: halved while it finds no complete run, and once it finds one, half the closed region's width in
   codes while that width is under two steps. The delay of two or more adjacent codes changes by at most
   1.47 to 1 along the line (the committed characterisations at tt, ss and ff), so no closed region is then
   missed. The edges after the Vref recheck were walked from 4 codes outside the old edge, which lies past a
   closed region narrower than that, and now start from the code just outside it. All 48 cases train at the
   minimum strength with latency 4, in 6,501 to 11,129 word clocks (52 to 89 us), and a table with one-code
   closed regions off every coarser grid trains to its known run (``tests/test_logic.py``). On the model's
   noisy tables of the three corners training finds the same codes as before, 177 word clocks sooner (4,227
   over 8 mm at tt in the logic bench, against 4,403), since the edge walks are shorter. Run side by side on
   one machine, about 1.5 times slower than that of the check of commit c1f513e, the flow took 111.1 CPU
   minutes and 44.6 minutes of wall time for this logic (39,951 cells, 0.1916 ns of setup at slow, 0.144 ns of
   hold at fast, no route violation) against 109.0 and 44.1 for that of commit 4913874 (38,614 cells,
   0.2647 and 0.1439 ns).

Demux groups into the logic
---------------------------

Ring capture racing the demux
   ``rx_demux4`` puts out a group on the rising edge of its ck4, and ``rx_gearbox``'s rings took the groups on
   the rising edge of the same clock after the logic's own clock tree (about 630 sinks, roughly 0.5 to 1 ns at
   slow). Once the tree's latency exceeds the demux's clock-to-output (below), a ring takes the group launched
   by the same edge, and where the two are close at some leaf or corner one group's bits come from two edges,
   which training cannot remove. The SDC hid this by counting the ports from the rings' mean clock arrival,
   and the lane's replay read the demux at the bare rising edge. The rings and their Gray write pointer now
   write on the falling edge of their ck4, half a ck4 period after the launch, so the tree and the demux have
   about 2 ns either way. A group is then written 2 ns after its launch instead of 4 ns, one entry earlier in
   the ring, and the aligner picks a read position one entry (8 bits) lower at the same word edge, so the
   latency stays 4 word clocks. The logic bench (``make logic``, 51 cases, none failing) trains to latency 4
   at every strobe insertion and divider phase over 4 mm and 8 mm, with read positions 42, 40, 38 and 36 for
   divider phases 0 to 3. The kit has no falling-edge flip-flop. A yosys-only synthesis with the flow's
   ``opt`` after ``dfflibmap`` maps the rings to the rising-edge flip-flop behind one inverter on each demux
   clock.

Lane with the groups on the falling edge
   ``signoff sim ... lane --corner tt`` of commit 38783e3 (schematic, strobe_delay extracted, 352 bits sent and
   256 compared a length) trained strength 3, Vref 31 and delay 126 over 8 mm and strength 2, Vref 31 and
   delay 128 over 4 mm, with no error at either length, latency 4 word clocks, and the write-to-read slack
   through the FIFO at 11.1 ns over 8 mm, against about 5 ns when the rings wrote on the rising edge. The
   bench took 50.7 CPU minutes and 26.0 minutes of wall time beside other runs.

Clock-to-output of the demux
   The SDC times the group ports against the clock at the port with the demux's clock-to-output from the
   clock tree run of the blocks bench: one pin's even and odd demux on the loaded tree, each output driving a
   kit inverter and 50 um of Metal2, timed from the ck4 rise at the demux's pins to the output's mid-swing.
   Each corner's run (``python3 -m kobus.rxclock CORNER`` by hand, schematic, circuits of commit cd71f67,
   about 35 CPU s) gives eight output edges after the release, three rising and one falling a phase. The
   falling outputs are the slow ones, and the even and odd demuxes agree within 0.1 ps.

   ====== ================ ================
   Corner Least (ps)       Most (ps)
   ====== ================ ================
   tt     150.9            188.1
   ss     215.3            264.8
   ff     107.5            135.0
   ====== ================ ================

   The SDC takes 0.27 ns (ss) as the late bound and 0.10 ns (ff) as the early one. OpenSTA on a yosys-only
   netlist of the slice at the slow Liberty corner with ideal clocks (no flow run) checks these ports against
   the falling edge, with 1.32 ns of setup slack and 2.28 ns of hold slack at the worst port. A propagated
   tree's latency comes off the hold slack and adds to the setup slack.

The replay of the lane
   ``lane.demux_events`` now reads each phase's outputs at its falling ck4 edges, and ``tb_replay`` starts
   each group 100 ps after a rising edge half a period before the event and writes it on the falling edge.
   The old replay put the group read at a rising edge back on the bus after that edge, so the ring took it
   one group later than the circuit would have, and the transistor lane's write-to-read slack (about 5 ns in
   the whole check of 62cee24) should grow by about 6 ns. The lane bench was not run with this change. The
   behavioural replay in ``tests/test_logic.py`` aligns with 12.87 ns of slack.

Logic flow
----------

``flow/run.sh`` takes ``kobus_slice`` through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 and times the
routed layout again at the slow and fast Liberty corners with a 5 % derate (README, Logic). Every figure below
is from a run of that script by hand on this machine with 2 cores, timed at the slow corner on the flow's own
parasitics (global-route estimates before routing, OpenRCX after it), unless a note says synthesis.

Hold delay cells on every input
   With the ports timed against the clock at the port, the word clock's tree (1.4 to 1.7 ns at slow) made every
   input a hold miss, and the flow put two or three 0.6 to 0.7 ns delay cells on each of them. Those cost setup
   later: at global route (commit ce2249d) tx_data to the gearbox register missed by 0.31 ns and rst to the byte
   select by 0.89 ns. The port budgets now count from the mean clock arrival at the registers (signoff's
   ``at_mean_arrival``), and the SDC is read again after the tree for the timing repair. The next run needed two
   hold buffers.

The strobe-to-word crossing
   The FIFO bound of one ck4 period (4 ns from the ring register's clock pin) missed by 0.95 ns at global route in
   ``rx_align``, where the 64 compares, the position encoder and the enable all sat between the ring and the
   position register. The compare is now registered first, which moves the aligner's decision one word later and
   leaves only the compare in the crossing. Its worst path met with 0.01 ns at global route, and the crossings
   together had 0.19 ns after routing (commit 663539e). The logic bench passes with every change of this section,
   and its typical cases train in 4474 and 4529 word clocks (4 and 8 mm).

Word to byte clock skew
   The tool builds one tree a clock, and the word clock's (3440 sinks, 11 levels) arrives about 1 ns after the
   byte clock's (about 70 sinks, 6 levels) at slow. ``delay_select``'s step from the word-clock code missed by
   1.62 ns at global route (commit ce2249d). Decoding the three candidate codes beside the compare did not help
   while the module was flattened (-1.35 ns). The code is now taken on the byte clock first, which adds one byte
   clock before the first step (``tb_delay_select`` waits two clocks a code). The reset input to the byte-clock
   registers then missed by 0.23 ns at the tree, so they now leave reset from ``byte_rst``, a word-clock
   register. A first version reset the byte select high, which swapped the two bytes of every word, and all 29
   training cases failed. It now resets low, and the select toggles first between two word edges, as before.

The step of delay_select
   With the code on the byte clock, the step itself (compare, increment, decode) missed the byte period by 0.40 ns
   after routing (commit 9806dba, flow 37cea78). Synthesis had stretched it to 20 gates while the slice's longest
   path was longer. ``delay_select`` is now mapped as its own module, with the three candidates decoded beside the
   compare. Synthesis put it at 2.28 ns instead of 3.32 ns (ideal wires, slow), and it met with 0.47 ns after
   routing (commit 663539e).

Bus inversion at the slow corner (design review, R14)
   The parallel transition counts and the one-bit recurrence left tx_data to the gearbox register at -0.31 ns
   (with hold cells, commit ce2249d), -2.15 ns with the ports spread round the die, and -0.51 ns at the tree
   once the controller's ports were placed along the top edge and the analog side's along the bottom. Synthesis
   kept the recurrence as a chain of 12 XORs. ABC clock periods of 3, 2 and 1.2 ns gave the same netlist as 8 ns,
   because the stock ABC script does not read the period. Each bit-time's state is now its own parity tree and
   ``dbi_ac`` is mapped as its own module, which took the cone from 4.60 to 3.78 ns in synthesis (ideal wires,
   slow). After routing the path met with 0.28 ns (commit 9806dba). Thermometer counts of the two half bytes gave
   3.24 ns in synthesis, but in Icarus the encoder then never inverted (9 transitions on a bit-time in
   ``dbi_encoder``) while Verilator passed, so the counts stay ``$countones``.

Routing time
   Detailed routing dominates the flow's CPU time. At 45 % utilisation its first iteration alone took 28 CPU
   minutes and left 15,407 violations. At 35 % with a site of padding either side of each cell it left 13,631 in
   22 CPU minutes, and it leaves about 15,500 once the ports are placed by edge. In the passing run (commit
   663539e) the router took 77.5 of the flow's 93.8 CPU minutes (50.7 minutes of wall time). Its first three
   iterations took 22.6, 19.3 and 19.3 CPU minutes and left 15,541, 5,944 and 5,111 violations, and the fourth
   left 29. The aim of 30 CPU minutes is not met (``flow_cpu`` in ``signoff/pending``). In the whole check of
   commit bf22fb8 the same flow took 93.4 CPU minutes and 51.6 minutes of wall time.

   The first iteration left most violations on Metal2 (3,425 spacing and 6,194 shorts of 15,541), where every
   Metal1 pin's access via lands, while global routing had put 16 mm of wire on Metal5 against 882 mm on
   Metal2, with one adjustment of 0.3 for every layer. Three attempts, each a by-hand run of ``flow/run.sh``
   on 2 cores of its own pool while the whole check of commit bf22fb8 shared the machine (CPU seconds of
   equal work moved by up to 15 % between runs):

   1. Adjustments of 0.5 on Metal2, 0.3 on Metal3 and 0.1 above: the first iteration left 9,968 violations
      in 13.9 CPU minutes and the second 2,205; the flow took 62.1 CPU minutes (40.5 of wall time), setup
      slack 0.11 ns, hold 0.08 ns, no route or antenna violation.
   2. 0.7 on Metal2, 0.5 on Metal3, 0.2 on Metal4 and none on Metal5: global routing put 61,286 of its
      demand on Metal2 instead of 93,590 and 20,590 on Metal5 instead of 4,571 (attempt 1); the first
      iteration left 7,445 violations in 10.2 CPU minutes and the routing converged in 27.8. The flow took
      62.5 CPU minutes (35.2 of wall time), setup 0.12 ns, hold 0.08 ns, no route or antenna violation.
      Of its 47.0 CPU minutes of routing, 15.9 went to two more rounds of detailed routing, after the routed
      nets still needed 27 antenna diodes and then one more.
   3. Attempt 2 with the antenna repair after global routing given a ratio margin of 30 %, so that the
      routed nets would need no diode: it found and fixed the same 212 violations with the same diodes, and
      the first detailed routing was the same to the violation (7,445, 1,016, 687, 8, 0) and again needed 27
      diodes; the run was stopped there, and the margin was not kept.

   The flow keeps attempt 2's adjustments (``flow/fastroute.tcl``). It now takes 4 cores of the pool
   (``FLOW_CORES``, or all of a smaller pool), because it sets the check's wall time: signoff starts it about
   25 minutes into the check, and on 2 cores it ended about 75 minutes in. About 62 CPU minutes stays over the
   aim of 30; detailed routing of the 37,000 cells is three quarters of it, and the remaining levers are fewer
   cells (the word clock's 3,440 registers) or fewer routing rounds for the antenna diodes. In the whole check
   of commit ebd3f3a the flow took 63.1 CPU minutes and 26.8 minutes of wall time on 4 cores (routing 47.5, of
   which 15.3 in the two antenna rounds), with setup slack 0.12 ns and hold 0.08 ns, and the check 4551 s
   against 5989 s for that of commit bf22fb8.

Timing the routed layout as sign-off does
   The final timing (``flow/timing.tcl``) read the SDC before the parasitics, so ``at_mean_arrival`` chose the
   port budgets' reference registers from clock latencies without wires, and both Liberty corners were timed on
   one nominal RC. It now reads the SPEF, sources the SDC and reads the SPEF again, because a load set after the
   first arrival is timed wrongly until then. IHP's OpenRCX rules hold a single nominal model, so the flow
   extracts once and each corner reads its own copy of that SPEF with the capacitance unit scaled, 1.12 at slow
   (max RC) and 0.88 at fast (min RC), resistance as extracted. Sign-off treats the same rules the same way.

   The script now also prints each kind of check_setup warning, the pins over Liberty's slew, capacitance and
   fanout limits at each corner, and the worst slack of the paths from the ``even_groups`` and ``odd_groups``
   inputs, and own rows hold the counts at zero. The first count found three buffers over the fanout of 8
   (14, 11 and 9 loads). Each was over only because of the 6, 3 and 1 antenna diodes that the router's antenna
   repair had put on its net. The timer counts a diode as a load and sign-off does not, so the report reader
   takes each net's diodes off its fanout, which left no violator.

   The routed layout of a flow run of commit cd71f67 (``signoff sim ... flow`` on 4 cores, 84.1 CPU minutes
   and 30.9 minutes of wall time with other jobs on the machine) was timed three ways:

   ==================================  ===========  ===========  ===========  ===========
   Timing                              Setup, slow  Setup, fast  Hold, slow   Hold, fast
   ==================================  ===========  ===========  ===========  ===========
   SDC first, nominal RC (before)      0.12 ns      1.23 ns      0.21 ns      0.08 ns
   SPEF first, nominal RC              0.12 ns      1.20 ns      0.22 ns      0.09 ns
   SPEF first, max / min RC (now)      0.08 ns      1.21 ns      0.23 ns      0.08 ns
   ==================================  ===========  ===========  ===========  ===========

   Max RC takes most of the slow corner's setup slack from ``word_clk`` (0.31 to 0.08 ns), and the slack of the
   path delay group falls from 0.12 to 0.08 ns. The demux groups had 1.85 / 2.55 ns of setup slack and 0.39 /
   0.16 ns of hold slack at slow / fast, under the SDC of that commit. check_setup gave no warning, and no pin
   was over its slew, capacitance or fanout limit at either corner. With limits tightened in a copy of the
   script (a fanout of 6, 0.5 ns and 0.05 pF after the SDC) the reader counted 7,182 slew, 2,389 capacitance
   and 2,787 fanout violators at slow and 64, 2,064 and 2,787 at fast, two fanout pins fewer than the timer
   flagged at each corner, both within the limit once their diodes were off. With ``rst`` and ``rx_valid``
   taken out of the SDC's port lists in a copy, check_setup counted one input and one output without a delay and
   two unconstrained endpoints (``rx_valid`` and ``byte_rst``'s register, which ``rst`` feeds). The timing step now takes about
   2 CPU minutes (1.5 to 3 minutes of wall time on 2 threads), most of it in writing and reading the two SPEF
   copies.

Setup slack at slow on max RC
   The first flow run with the demux groups on their falling edge (``signoff sim ... flow`` of commit 3d2a6c5,
   67.8 CPU minutes, 26.3 minutes of wall time) missed setup at slow by 0.13 ns, in ``word_clk``: a path from
   ``tx_data`` through byte lane 1's bus inversion to ``pin[12].transmit.held[6]``, where one xnor2_1 drove
   0.11 pF of wire with a slew of 1.43 ns and took 1.18 ns. The repair times nominal RC and the final timing
   max RC, about 0.2 ns apart at slow, and Liberty's 2.5 ns slew limit left the net alone. Attempt 1: the
   repair keeps 0.25 ns of setup in hand (``SETUP_SLACK_MARGIN``); the same net still took 1.23 ns and the
   slack was -0.05 ns (82.7 CPU minutes, 34.4 minutes of wall time). Attempt 2: the slew repair also aims at
   40 % of Liberty's limit (``SLEW_MARGIN = 60``). The slack at slow came to 0.00 ns (66.0 CPU minutes, 25.6
   minutes of wall time): met, with nothing to spare, and the worst path is the same kind, byte lane 1's bus
   inversion into ``pin[10].transmit.held[3]`` through one xnor2_1 driving 0.12 pF at a slew of 1.54 ns, so the
   slew repair did not reach that net either. The demux groups had 1.50 / 1.72 ns of setup slack and
   1.59 / 1.83 ns of hold slack at slow / fast. A flow run gives the same layout for the same inputs, so the
   whole check's flow is expected to repeat these figures; a design limit on slew in the SDC, which the
   repair and the report would both read, is the next step if it does not.

Slack to the picosecond
   ``flow/timing.tcl`` read every slack from ``report_checks -format slack_only``, which prints two decimals,
   so a path 4 ps short printed ``0.00`` and met the rows' 0 ns. OpenSTA 3.1 on a two-register case with the
   kit's slow Liberty prints that path as ``-0.0040`` with ``-digits 4``. Every slack table now has 4 digits,
   and ``kobus.flowreport`` refuses a slack row with fewer.

   The routed layout of commit b47962a, read with 4 digits (``flow/run.sh`` by hand on 4 cores of its own
   pool, 68.7 CPU minutes and 25.6 minutes of wall time), had 0.0009 ns of setup at slow and 0.0753 ns of hold
   at fast: met, by 0.9 ps. The worst setup path was the one named above, ``tx_data[177]`` through byte lane 1's
   inversion into ``pin[10].transmit.held[3]``, where the encoder's last xnor2_1 drove 0.119 pF at a slew of
   1.54 ns and took 1.21 ns. The worst hold path ran from ``reg_write_data[15]`` into ``registers.timeout``.
   The repair after global routing had ended at 0.229 ns of estimated setup slack on nominal RC and found 48
   slew violations.

   Attempt 1: the repair after global routing times each corner on the RC that the final timing reads,
   the platform's capacitance times 1.12 at slow and 0.88 at fast (``flow/corner_rc.tcl``, run before global
   routing), and keeps 0.15 ns of hold in hand instead of 0.05 ns. The repair then found 138 slew violations
   and 795 setup endpoints under its 0.25 ns margin. The flow (by hand on 4 cores, 71.3 CPU minutes and
   26.6 minutes of wall time, 38,614 cells against 38,290) gave:

   ========== ============ ============ ============ ============ ================ ================
   Run        Setup, slow  Setup, fast  Hold, slow   Hold, fast   Groups setup     Groups hold
   ========== ============ ============ ============ ============ ================ ================
   before     0.0009 ns    1.3109 ns    0.2259 ns    0.0753 ns    1.4973 ns        1.5911 ns
   attempt 1  0.2647 ns    1.2910 ns    0.3479 ns    0.1439 ns    1.4747 ns        1.5931 ns
   ========== ============ ============ ============ ============ ================ ================

   That meets the aim of 0.1 ns at both corners. The worst setup path is now the release of ``divider_reset``
   into the rings under its 2 ns bound, and the worst ``word_clk`` path has 0.4028 ns. Hold at fast is
   ``window_dead_high`` into the sequencer. No slew, capacitance or fanout limit was passed, and routing
   ended with no violation. The clocks, port budgets, drive and load, derate, RC scales and Liberty corners
   are as they were, and no path has an exception added.

Model
-----

Aperture at small overdrive
   Over 10 to 300 mV the slicer's decision times spread 131 ps at tt and 144 ps at ss from 25 mV. The aperture
   was first taken from 40 mV up (15.6 ps at tt and 46.9 ps at ss), on the reading that the margins close the
   eye within about 37 mV of Vref, noise band plus offset. That reading was wrong. The offset moves the
   threshold that the slicer has, so the overdrive it sees at the eye's edge is the noise band alone: half of
   the Vref ripple, the 25 mV of supply noise and the thermal noise, about 28 mV a side with thermal noise at
   7 sigma a side. The aperture run now takes its smallest overdrive from that band at each corner, with the
   corner's measured ripple, and the budget refuses an aperture taken at any other overdrive.

Thermal noise a side
   The thermal term was 14 mV of whole height, so 7 mV a side, which is 3.5 sigma of the stated 2 mV. It is now
   28 mV, 7 sigma a side. On the committed typical case (codes 1, 30, 113 over 8 mm, aperture still from
   40 mV) this and the offset below took the model's setup and hold from 0.217 / 0.232 to 0.201 / 0.220 UI.

Offset of the worst slicer on the ladder
   The offset term took 3 sigma of one slicer against its pin's mean, as if each pin had its own Vref. One
   ladder serves all 36 slicers and training sums the checkers of all 18 pins, so the trained Vref sits in the
   middle of the passing range of every slicer, and the worst slicer is half the range of 36 offsets away. The
   99.865 % point of that range is 6.67 sigma (``model.budget.range_quantile``, checked against 400,000 sampled
   sets, 6.68), so the shift is 3.33 sigma, 23.3 mV with the stated 7 mV, against 14.8 mV before. If training
   centred on one pin instead, the worst of the other slicers would sit about 5.0 sigma away (same sampling).

BER estimate with the jitter's tails
   The estimate weighted Gaussian jitter on 41 points within 5 sigma, renormalised, so jitter alone could not
   close the eye and the printed figures (-646 at tt, -1135 at ss, -2236 at ff over 8 mm) counted only voltage
   noise. Each bit's error probability is now the sum over the whole UI about the eye's centre, on the table's
   1 ps grid, of the jitter's mass in each cell times the noise's tail at that margin, and the jitter's mass
   beyond the UI counts as errors. A square eye 50 ps either side with 7.5 ps of jitter gives 2 Q(6.7) within
   0.05 decades (``tests/test_model_margins.py``). On the committed typical case the 8 mm estimate is -78.

A second failing band every UI
   Counting each sample against its own bit gave a false failing band every UI. The RTL checker is
   self-synchronising, so the table now counts the checker's flags on the received stream, and a code where
   the two slicers fall on different bits drops one bit and repeats another, which the checker flags.

Dead stream passes the checker
   A Vref code above the eye gives all zeros and no flags. Such windows are saturated, as the RTL's
   transition count fails them.

Driver input edges
   The driver is 21 ps faster behind tx_ser8, and 30 ps faster behind tx_strobe, than behind the step deck's
   kit buffer. The launch offsets are taken from the launch run's own flights.

strobe_rx behind the pads
   strobe_rx delays the strobe by 132.6 ps behind the real pads against 150.8 ps from its own deck's rounded
   source. The composition of the sampling phase uses the value in place.

Matching edges in the supply-step deck
   The 2.2 ns strobe path is longer than a strobe period, so matching each edge to the next clock edge
   measured it modulo 1 ns. Each edge is now matched to the clock edge after the expected path less half a
   period.


Strobe at the trained strength
   At the lane's trained codes the model put the even slicer clock 34 to 79 ps earlier than the transistor
   lane did. The model took the strobe's flight and strobe_rx's delay in place from the launch run, whose
   strobe drivers run at strength 4, while the lane drives its strobe pair with the data's strength code,
   and training chooses 1 or 2. The weaker drivers give slower edges at strobe_rx's pads, so both the flight
   and strobe_rx's delay grow. The model now has a strobe run for each length and strength: tx_strobe on the
   bench ck1, two tx_driver at that strength, the pads, the strobe pair of the channel with its neighbour held
   low, pad_esd_rx, strobe_rx and the input inverter of strobe_delay. Edges launched from 3 to 7 ns are
   measured and the run stops at 8.2 ns. The even clock takes the rising flight and strobe_rx's rising delay
   at the lane's length and strength, and the odd clock the falling ones. tx_strobe's own launch still comes
   from the launch run, since the driver's input stage does not depend on the strength. The eight runs cost
   131 CPU s at tt, 133 s at ss and 103 s at ff. At tt over 8 mm they give:

   ======== ============ ===============
   Strength Flight (ps)  strobe_rx in
                         place (ps)
   ======== ============ ===============
   1        385          225
   2        314          182
   3        280          155
   4        270          133
   ======== ============ ===============

   At strength 4 over 8 mm the strobe run and the launch run agree within 0.5 ps at every corner. The table
   gives the even clock edge against the lane's, at the lane's trained codes, recomputed from the waveforms of
   the whole check in "Model against the lane, attempt 1" (schematic), with the model rebuilt from that run's
   own block runs and only the strobe runs made afresh (schematic, same corner models). The lane column is
   the even clock edge after the preceding data crossing at rx_in.

   ====== ====== ======== ========= ============ ============ ============
   Corner Length Strength Lane (UI) Even clock,  Even clock,  Odd clock,
                                    model less   model less   model less
                                    lane, before lane, now    lane, now
                                    (ps)         (ps)         (ps)
   ====== ====== ======== ========= ============ ============ ============
   tt     8 mm   1        0.515     -64          -11          -16
   tt     4 mm   1        0.507     -60          -10          -13
   ss     8 mm   2        0.435     -34          -2           -15
   ss     4 mm   1        0.440     -34          -2           -14
   ff     8 mm   1        0.077     -79          -19          -21
   ff     4 mm   1        0.042     -59          -15          -19
   ====== ====== ======== ========= ============ ============ ============

   The model is still 10 to 19 ps early at tt and ff. The trapezoidal method leaves the lane's clocks about
   12 ps late (see "Gear damping in the lane"), and the lane's clocks move by 30 to 39 ps between the two
   starts of strobe_rx (see "Strobe start-up"), so the rest was not pursued. A characterisation written
   before the strobe runs existed, such as the committed tt case, has no strobe part and still composes the
   strobe from the launch run at strength 4.

Pulse history in the worst-case eye
   The margins' peak-distortion eye was built from the plain step responses, so at strength 1 it left out
   the early crossings after short runs that the ``history`` run measures (see "Model against the lane,
   attempt 2"), and its hold margin was optimistic. The peak-distortion search now carries the length of
   the present run (1, 2, 3 or longer) beside the bit, and every edge adds the correction for its direction
   and the run it ends. The worst case is then exact over the histories that the correction covers, and an
   edge after four or more bits keeps its step response, as it does in the superposed waveforms. Against a
   search over every bit pattern the two agree to 1e-9 V. The corrections move edges early, so the latest
   opening edge and with it the setup margin do not change, while the hold margin falls by up to 0.12 UI.
   The table gives the margins at the codes the model trains to (``kobus.logic`` training on the model's
   tables) with the strobe runs above in place, recomputed offline from the same whole check's block runs
   (schematic). These codes differ from the lane run's, which were trained on the earlier model.

   ====== ====== ============= ======= ========== ========== ============ ============
   Corner Length Codes         Setup   Hold,      Hold,      Eye width at Eye width at
                 (strength,    (UI)    before     now (UI)   the slicer,  the slicer,
                 Vref, delay)          (UI)                  before (UI)  now (UI)
   ====== ====== ============= ======= ========== ========== ============ ============
   tt     8 mm   1, 29, 37     0.197   0.324      0.206      0.866        0.746
   tt     4 mm   1, 31, 45     0.311   0.319      0.307      0.932        0.920
   ss     8 mm   2, 31, 68     0.186   0.266      0.212      0.942        0.888
   ss     4 mm   1, 30, 67     0.176   0.286      0.192      0.960        0.866
   ff     8 mm   1, 31, 52     0.339   0.383      0.343      0.968        0.934
   ff     4 mm   1, 31, 59     0.384   0.390      0.388      0.990        0.988
   ====== ====== ============= ======= ========== ========== ============ ============

Vref levels out of order stopped the model
   Planted on a copy, two swapped taps of the DAC's first level (codes 12 and 13) gave a step of -7.9 mV,
   which the blocks bench printed, but the model then refused the characterisation because its levels did
   not rise with the code, and the bench exited with an error, so every blocks row at that corner lost its
   value. A DAC with steps out of order is what the Vref rows judge, and the model has no need of a rising
   table, since each code's threshold is looked up by code. The model now only requires 64 finite levels,
   and the Vref quantisation term takes the size of the step whichever its sign.

Margins with the mended terms
   With the aperture from the eye edge's overdrive, thermal noise at 7 sigma a side, the offset of the worst
   of 36 slicers and the BER over the jitter's tails, ``blocks`` was run at tt and ss with ``signoff sim``
   (schematic, strobe_delay extracted) on each slicer. Codes are strength, Vref and delay over 8 mm.

   "Before" is the last whole check with the old terms and the old slicer (aperture from 40 mV), "longer
   pair" the slicer with its NMOS pair at L=0.25 um, "PMOS precharge" the final slicer.

   ============== ====== ======== ============ ============= ============= =======
   Slicer         Corner Aperture Codes, 8 mm  8 mm setup /  4 mm setup /  BER,
                                               hold (UI)     hold (UI)     8 mm
   ============== ====== ======== ============ ============= ============= =======
   before         tt     15.6 ps  1, 30, 113   0.217 / 0.232 0.336 / 0.341 -646
   before         ss     46.9 ps  2, 31, 29    0.261 / 0.267 0.247 / 0.239 -1135
   longer pair    tt     18.8 ps  1, 30, 114   0.193 / 0.221 0.318 / 0.339 -75
   longer pair    ss     152 ps   3, 31, 43    0.180 / 0.209 0.189 / 0.230 -34
   PMOS precharge tt     9.4 ps   1, 30, 114   0.207 / 0.229 0.332 / 0.345 -82
   PMOS precharge ss     28.1 ps  2, 31, 30    0.274 / 0.274 0.258 / 0.246 -62
   PMOS precharge ff     7.0 ps   1, 31, 107   0.346 / 0.344 0.385 / 0.409 -218
   ============== ====== ======== ============ ============= ============= =======

   The ff row is from the whole check of commit 3eb13a7 (``.ci/run`` on a clean clone), whose tt and ss
   figures equal the rows above.

   The BER figures before the mend counted no jitter beyond 5 sigma. With the slicer's 152 ps at ss,
   training bought the margins back with a third segment over 8 mm and a second over 4 mm.

Bench runs
----------

Every bench makes its own runs
   The blocks and lane benches of a corner, and the copies that planted faults run in, used to share finished
   block runs through a store under ``build/runs``. The store is gone: each bench runs every deck it needs in
   its own folder under ``$SIGNOFF_DIR`` every time, and no bench reads what another bench or another corner
   wrote. Without the store the old ``blocks`` bench cost 45.0 CPU minutes at tt (``signoff sim`` of
   ``blocks`` alone on commit c2d2637, 38 minutes of wall time on a machine loaded by other runs), and the
   ``lane`` bench makes the same characterisation again before its two lanes. The levers below brought the
   block runs down; each was measured at tt on one run, one ngspice at a time, while the machine was loaded by
   other runs, so CPU seconds moved by up to 40 % between equal runs and the time points and iterations that
   ``rusage all`` reports are the steadier figure.

Plain testbenches
   Every block run is a plain ngspice deck in ``benches/`` with a title line, named for the block and what it
   measures (``tb_delay_codes.sp``, ``tb_vref_levels.sp``, ``tb_vref_settle.sp``, ``tb_slicer_decision.sp``,
   ``tb_slicer_cold.sp``, ``tb_slicer_aperture.sp``, ``tb_strobe_rx.sp``, ``tb_clock_tree.sp``,
   ``tb_driver_steps.sp``, ``tb_driver_crosstalk.sp``, ``tb_launch.sp``, ``tb_pulse_history.sp``,
   ``tb_strobe_flight.sp``, ``tb_supply_step.sp``, and for runs outside CI ``tb_delay_code_step.sp`` and
   ``tb_clock_tree_overdrive.sp``). Python writes its generated includes (corner header and cells, parameters,
   stimulus) into the run folder and reads the results; ``make tb TB=tb_slicer_aperture CORNER=ss`` runs one
   by hand. Every conversion was run against the old deck at tt and gave the same figures (the delay line,
   DAC, slicer and clock tree to every printed digit, the driver runs within 20 uV).

Short benches for the faults
   The two circuit faults sat on ``blocks`` rows, so the whole check reran ``blocks`` at every corner for each.
   The slicer's characterisation and its cold case now form the ``slicer`` bench, which holds the rows
   ``slicer_cold_resolves`` and ``slicer_cold_decision``, and ``slicer_tail_width`` is aimed at the latter
   (see "A fault that training cannot buy back"). The DAC's static sweep alone forms the ``dac`` bench with the
   project's row ``dac_monotonic``, at which ``dac_tap_swap`` is now aimed: on a copy with the patch, the sweep
   at tt gave a smallest step of -7.947 mV (code 12 to 13) in 11.7 CPU s. The locked DAC rows stay on
   ``blocks``.

Jobs
   signoff starts every corner's benches side by side, so a bench sizes its parallel ngspice runs from the
   cores: the lane benches, whose two long runs set the check's wall time, start a quarter of the cores each
   during their block runs, and the blocks benches an eighth, which on 8 cores is one run at a time.

One pool of cores
   Sizing from the core count alone let the check ask for more than the machine has, since every corner's
   benches, the copies that faults run in, the Verilator cases and the flow all start at once. Every one of
   those jobs now takes its cores from one pool (``kobus/cores.py``): a core is an flock on a slot file, takers
   queue at one gate, and each take and give is a line of the pool's log, from which ``.ci/run`` prints the
   most cores held at once.

Pool log read by its time stamps
   The first whole check with the pool (commit d04184e) signed off but failed: reading the log back, ``.ci/run``
   found a give before its take. The reader sorted the lines by their millisecond time stamps and, at equal
   stamps, put gives first, so a job shorter than a millisecond went below zero. The reader now takes the
   lines in the order they were written, which is the order of the events: a job writes its take after its
   slots are locked and its give before they are unlocked, each in one appended write. A test runs 40 jobs of
   no length on a pool of 2; the old reader failed it in three runs of three.

Delay line runs
   The old deck ran one transient a code after its own operating point, 48 codes split over four runs
   (about 830 CPU s at tt on the loaded machine, about 500 quiet, 92,000 iterations). The plain deck runs every
   code in one transient: ngspice pauses once the measured falling edge has left the line, the next code is set
   with ``alter``, and the next edge pair that enters at least half a period later is measured. The pause allows
   for the edge's lag behind strobe_rx (measured on the previous code), the previous delay, 15 ps a code of the
   jump and 0.1 ns. A jump of more than 32 codes starts a fresh transient, because a first version picked the
   edge one period early after the jumps 32 to 127 and 128 to 254. The code list went from 48 to 36 codes (see
   "Cost of the delay sweep"). The 36 codes in one run took 456 CPU s and 48,367 iterations; against the
   per-code rows every delay was within 0.20 ps and every step within 0.08 ps (range 1375.67 ps, largest step
   6.180, smallest 2.969, rise minus fall 6.166, insertion 578.63 ps). The largest step of the new list is
   nearer the 6.25 ps of all 256 codes than the old list's 5.991 ps. Interpolated to 256 codes, the model's
   table is off the sweep at tt by at most 2.28 ps (0.98 ps rms) against 2.28 ps (0.96 ps rms) for the old
   list; ss and ff were not compared. Rejected: a 20 ps step (348 CPU s, but range +14 ps and insertion
   +2.8 ps), one code a strobe period (227 CPU s, delays moved up to 1.8 ps at the tap changes) and measuring
   after two edges past the change (361 CPU s, delays moved up to 0.44 ps).

Vref DAC runs
   The 64 operating points of the static sweep, each through dynamic gmin stepping (10,979 iterations), became
   one ``.dc`` sweep of a code source whose bits B sources take apart (3,763 iterations, 13.8 against 43.4
   CPU s). The sweep's first point came out 0.17 mV high, so it starts one step below code 0 and drops that
   point; every level then agrees within 0.5 uV. The settling deck now steps from code 0 to 63 only, since the
   rising step is the slower one and its top code the noisier at every corner (rising against falling: 99.1
   against 60.2 ns at tt, 119.2 against 77.3 at ss, 98.1 against 49.1 at ff; ripple at code 63 against 0:
   4.19 against 2.74 mV at tt, 3.35 against 2.11 at ss, 5.33 against 3.47 at ff). With KLU and the lane's
   tolerances (trapezoidal, reltol 2e-3, trtol 15) the transient took 133 CPU s against 524, the settling
   read 98.1 against 99.1 ns (one clock period earlier) and the ripple 4.116 against 4.194 mV, which leaves
   the aperture's edge overdrive at 28.6 mV. The old ``maxstep=50p`` had no effect (the 20 ps ``.tran`` step
   binds) and was removed. A 100 ps maximum step saved nothing. The 120 ns segment stays, since ss settles
   0.7 ns before its end. Together 147 against 567 CPU s, against 60 aimed for.

Slicer runs
   The decision deck's first clock edge moved from 1.0 to 0.3 ns and its cycles from 7 to 5 (every judged
   decision repeats to 0.01 ps from the first judged cycle), 17.2 against 32.8 CPU s. The energy is now the
   mean over an even number of periods, so both decisions count alike: 200.2, 183.1 and 156.7 fJ at ref 29,
   50 and 71 % where the old window's 3 to 2 weighting gave 201.1, 185.4 and 159.1 fJ. The aperture run now
   has six fixed slicers (two decks of six at the search's ends), its clock edges at 0.1 and 1.1 ns, and a
   10 ps largest step instead of 5: at tt the aperture stayed 9.375 ps and the sampling delay moved from
   35.76 to 35.49 ps, at ss the aperture stayed 28.125 ps and the sampling delay moved 0.10 ps, one flip by
   one search step. Eight search rounds stay, since seven would resolve 4.7 ps against ff's 7.0 ps aperture.
   Both runs 54 against 95 CPU s.

strobe_rx and clock tree runs
   strobe_rx's deck costs 2.5 CPU s and was only converted. The clock tree's deck now captures 16 bits
   instead of 64, releases the dividers after four strobe periods instead of six (two gave a wrong odd divider
   phase, because the divider's own first edge fell after the release) and stops one period after the last
   group is read: 20.2 against 51.2 ns. With KLU and a 10 ps largest step instead of 5 it took 66.8 against
   280.4 CPU s; insertion moved 0.4 ps, duty error 0.3 ps and skew 0.01 ps, the phases, capture and power
   stayed. A 20 ps step (43.9 CPU s) moved the insertion by 1.75 ps and was not taken. The demux energy,
   averaged now over 17 bits instead of 72, moved 7 % and feeds no row.

Driver, crosstalk, launch and history runs
   The step responses settle within 0.25 mV 1.8 ns after the step and the crosstalk within 0.025 mV, so
   both windows were cut to 1.8 ns (no margin moved by more than 0.00001 UI). The history deck simulates the
   same eight victims as the step deck; its pattern now takes each run length as a pulse from the level held,
   a step to the other level and a pulse from there, and the step responses are read from its first settled
   steps, so the benches no longer run the step deck (it stays for the crossed corners and hand runs). Its
   steps are within 1.66 mV and 0.23 ps of the step deck's. Crosstalk and launch run at a 10 ps step
   (crosstalk within 0.62 mV, launch figures within 0.6 ps); the history keeps 5 ps, because at 10 ps
   training chose Vref code 31 instead of 30 over 8 mm at tt. A 24-bit launch (18 % less) moved the data
   launch offset by 1.55 ps and was not taken. Together 350 against 641 CPU s at tt, against 400 aimed for
   in a whole check's load (about 750 there). The model's margins at tt moved from 0.2070 / 0.2291 to
   0.2079 / 0.2306 UI over 8 mm and from 0.3321 / 0.3447 to 0.3309 / 0.3463 UI over 4 mm, with the same
   trained codes.

Strobe flight and supply step runs
   The eight strobe runs are one deck with the eight paths side by side, each with its own ck1 buffers (no
   CPU gain, since the 5 ps step binds everywhere, but one operating point and one testbench). Its first ck1
   edge moved to 0.1 ns, its window to 3.2 to 5.0 ns and its tail to 0.9 ns (the weakest path is 0.4 ps off
   its settled flight at the window's first edge): 106.7 against 124.8 CPU s, figures within 0.001 ps. A 10 ps
   step moved figures by up to 0.98 ps and was rejected. The supply step runs two strobe periods either side
   instead of four (2.0959 against 2.0960 ps/mV) and asks for the fixed gmin ladder (``gminsteps=10``), which
   fails at once and lets source stepping find the same operating point in 500 iterations instead of 3,106:
   66.1 against 146.5 CPU s. Together 173 against 262 CPU s, against 120 aimed for.

The lane's runs
   The lane sends 352 bits and judges sent words 4 to 20 (272 bits). At least 256 bits with one word in hand
   is 17 words, so the judged words are already the fewest; the four words before them are the divider reset
   (released at 8 ns, after the first slicer clocks at about 3.9 ns at ss) and the alignment, and starting
   the bits one word earlier would put the first judged word before the reset's release. The stop time was
   therefore kept. The fixed gmin ladder that saved the supply step's operating point was tried on a 5 ns lane
   window at tt: the lane's operating point then fails at the first time point (ESD diode of the TX pad), so
   the lane keeps dynamic gmin stepping, about 50 CPU s of a 2,000 s run.

The blocks bench without sharing
   With every lever above, ``signoff sim`` of ``blocks`` at tt on a quiet machine (commit 1417720, the same
   decks as the whole check's commit) took 19.3 CPU minutes and 19.4 minutes of wall time, one ngspice at a
   time: delay codes 413 s, pulse history 168 s, strobe flight 82 s, clock tree 64 s, launch 61 s, supply step
   42 s, crosstalk 28 s, aperture 14 s, strobe_rx 2 s, and the DAC's two runs. In the whole check of commit
   e88da0b it took 19.9, 21.0 and 19.8 CPU minutes at tt, ss and ff. That misses the 15 CPU minutes a corner
   aimed for, and ``blocks_cpu`` in ``signoff/pending`` keeps the figure. The delay line's one transient of
   36 codes is the largest part; its cheaper forms moved delays by 0.4 to 17 ps (see "Delay line runs"). KLU
   is not yet set in the driver, launch, history, strobe flight, supply and slicer decks, where it saved 13 to
   21 % on the clock tree and DAC decks with the same time points; that is the next lever. The bench trained
   8 mm to Vref code 31 instead of 30 (which of the changed runs moved it was not traced), with setup and hold
   of 0.198 / 0.224 UI over 8 mm and 0.331 / 0.346 UI over 4 mm (model), against 0.207 / 0.229 and
   0.332 / 0.345 before.

   In the whole check of commit bf22fb8 (8 cores) ``blocks`` took 8.95, 9.45 and 8.88 CPU minutes at tt, ss
   and ff, 8.42, 8.96 and 8.54 in that of commit d04184e, and 11.1, 12.8 and 11.3 in that of commit ebd3f3a
   (with the flow on 4 cores beside it), under the 15 aimed for, so ``blocks_cpu`` left ``signoff/pending``. Part of the fall is the machine: the ``delay`` bench of ``strobe_delay``, whose deck did
   not change, took 0.83 to 1.16 CPU minutes in those two checks against 1.8 to 1.9 in that of commit e88da0b.

A pad fault that moved nothing
   The first candidate for the planted fault on a margin row was the RX pad's series rppd drawn at the
   kit's default width (0.5 um for 2 um, four times the resistance) or ten times too long. Run through
   ``blocks`` at tt on copies (schematic), they moved the 8 mm setup margin from 0.206 to 0.206 and 0.203 UI,
   because the slicer inputs behind the resistor hold only tens of fF. They would not be caught, and the
   design needs no change for them.

   The second candidate gave the odd spine driver of rx_clktree the sizes of the stage before it (16/27 um
   for 36/60 um). Run through ``blocks`` at tt and ss on copies (schematic), the odd clock came 43 ps late
   at tt and 58 ps at ss (6 ps before), and at tt the 8 mm
   margins fell from 0.197/0.206 to 0.176/0.177 UI. At ss training answered with a stronger driver
   (3 segments over 8 mm and 2 over 4 mm, against 2 and 1), whose wider eye took up most of the skew, and the
   margins stayed at 0.184/0.190 and 0.201/0.205 UI. The skew between the phases is partly bought back by
   strength, so it cannot stand for a term that training cannot restore.

   The third candidate drew the PMOS of strobe_rx's output inverter at 0.4 um for 4 um. strobe_rx's own deck
   (``kobus.strobe`` run by hand, schematic) then gave 75, 106 and 52 ps of duty error at tt, ss and ff
   (2 ps before), a term the budget charges to
   both sides at every strength and code. At tt (``blocks`` on a copy, 68 ps in that run) training again
   took a stronger driver (3 segments over 8 mm, 2 over 4 mm), and the margins stayed at 0.190/0.193 and
   0.177/0.193 UI. At ss the delay line's deck lost the second falling edge of its first code behind the
   slow receiver, and the bench stopped with an error, which is no catch.

   Every natural slip tried either leaves the margins above 0.15 UI, moving them too little or being bought
   back by training's drive strength, or breaks a block run. A planted fault on a model row is therefore not written, and
   ``faults`` in ``signoff/pending`` says so. The delay deck's stop rule, which a slow strobe receiver
   defeats at ss, is noted here and not changed.

A fault that training cannot buy back
   Training answers a larger charged term with a stronger driver, so a slip on a margin row is caught only
   if even four segments cannot restore the margins. On the committed typical case (model only), the even
   clock had to come about 250 ps late, or the aperture grow to about 300 ps, before training ended in its
   margin failure. Slips of the slicer were screened on the aperture deck at tt, ss and ff (schematic,
   overdrives from the eye's edge).

   With the first mended slicer (NMOS precharge of p and n), the local clock inverter's NMOS at a tenth of
   its width made ckb fall late and the aperture 312 ps at ss. Planted on a copy and run through ``blocks``
   at ss with ``signoff sim``, training ended in its margin failure and the bench printed 0.066 / 0.039 UI
   over 8 mm at strength 4. With p and n precharged by PMOS on ck the same slip gives 25.8, 9.4 and 7.0 ps
   at ss, tt and ff, the clean figures, so it was dropped. On the final slicer, the PMOS tail at a tenth
   and the ckb inverter's PMOS at a tenth gave nothing or 157 ps at tt only, and the p/n precharge ten times
   too long gave 87 ps at ss, all bought back by strength. The slips that matter (the NMOS tail at a tenth,
   the latch pair at a tenth, the x/y resets ten times too long, one p/n precharge ten times too long) leave
   the 28 mV decision undecided or wrong at the search's early end, where the deck used to stop the bench,
   which is no catch.

   A slicer that cannot take the eye edge's overdrive even from data settled 250 ps before its clock has no
   aperture to speak of, so the aperture run now lists such a case as unresolved and charges the whole search
   (600 ps), and the bench goes on to print the margins. The fault ``slicer_tail_width`` writes the NMOS tail
   at 1.2 um for 12 um. Planted on copies and run through ``blocks`` at each corner with ``signoff sim``
   (schematic), it gave:

   ====== ============ =============================== ===============================
   Corner Aperture     Margins 8 mm, setup / hold (UI) Margins 4 mm, setup / hold (UI)
   ====== ============ =============================== ===============================
   tt     23.4 ps      0.196 / 0.228 (clean 0.207 /    0.324 / 0.333 (clean 0.332 /
                       0.229)                          0.345)
   ss     unresolved,  -0.631 / 0.162 (clean 0.274 /   0.012 / -0.460 (clean 0.258 /
          600 ps       0.274)                          0.246)
   ff     14.1 ps      0.344 / 0.342                   0.387 / 0.404
   ====== ============ =============================== ===============================

   At tt and ff training buys the wider aperture back. At ss the 28 mV rising case stays undecided (0.76 V
   at the end of its run), training finds no passing point at either length, and the bench prints the
   margins at the codes with the fewest errors at strength 4. The cold row fails there too (614 ps). The
   fault was first aimed at ``setup_8mm``, which it fails at ss by the most, but that made the whole check
   rerun ``blocks`` at every corner for it. It is now aimed at ``slicer_cold_decision`` in the short
   ``slicer`` bench: on a copy with the patch, that bench at ss gave 613.9 ps against the row's 450 ps
   (426.6 ps clean), in 0.8 CPU minutes.

A circuit fault on a row of the model
   Aimed at ``slicer_cold_decision``, neither circuit fault moved a row that the model computes, since
   ``dac_tap_swap`` fails ``dac_monotonic`` and both are transistor rows. A row on the budget's aperture term
   would be one too, because the term is the aperture run's own figure. ``slicer_tail_width`` is therefore
   aimed at ``setup_8mm`` again, and the check reruns ``blocks`` at every corner for it. Planted on a copy of
   commit ce2249d and run with ``signoff sim`` of ``blocks`` at tt, ss and ff side by side (strobe_delay
   extracted, the other blocks schematic), it gave:

   ====== ============ ================================ ================================ ==========
   Corner Aperture     Margins 8 mm, setup / hold (UI)  Margins 4 mm, setup / hold (UI)  CPU (min)
   ====== ============ ================================ ================================ ==========
   tt     23.4 ps      0.206 / 0.216                    0.324 / 0.334                    10.9
   ss     unresolved,  -0.647 / 0.177, strength 4       0.012 / -0.460                   11.4
          600 ps
   ff     14.1 ps      0.343 / 0.344                    0.395 / 0.398                    10.2
   ====== ============ ================================ ================================ ==========

   It is caught at ss only, where no strength restores the margins. ``slicer_cold_decision`` stays a row of
   the ``slicer`` bench, now without a fault aimed at it.

Sampling point against the lane's own eye
   In the whole check after the strobe and pulse-history runs (``signoff run`` on a clean clone, schematic,
   352 bits a lane) every lane carried its bits without error, and at ff the trained codes sampled near the
   middle of the lane's own opening, while at tt and ss the clocks sat 0.08 to 0.12 UI before the middle
   (0.23 / 0.44 UI at tt over 8 mm). The offset was the slicer's own delay from its clock pin to its sampling
   instant (43 ps at tt with the old slicer), which the model adds and the lane's reading left out. The lane
   now reads its setup and hold at the clock edge plus the aperture run's sampling delay. In the whole check
   of commit 3eb13a7 (schematic, 272 bits compared a lane) it gave, over 8 mm, 0.31 / 0.35 UI at tt, 0.41 /
   0.39 UI at ss and 0.45 / 0.42 UI at ff, and over 4 mm 0.44 / 0.43, 0.41 / 0.36 and 0.48 / 0.46 UI. The
   same check compared the model's slicer clock edges at the pin with the lane's at the trained codes (the
   table in "Strobe at the trained strength" done by the bench): the model is early by 18 / 21 ps (even /
   odd) at tt, 12 / 22 ps at ss and 25 / 28 ps at ff over 8 mm, and by 17 / 22, 10 / 21 and 18 / 24 ps over
   4 mm. That is the 10 to 19 ps of the earlier table plus a few ps, about what the trapezoidal method leaves
   in the lane, so the model and the lane now agree on where the slicer samples.


The check within the hour
~~~~~~~~~~~~~~~~~~~~~~~~~

Start order of the benches
   The whole check of commit 62cee24 took 4,913 s and 365 CPU minutes on 8 cores, 4.45 cores busy on average.
   signoff builds its list of runs from the rows, in their order, and a bench and corner take the place of the
   first row that reads them. The locked rows come first, so the order of the ``[[bench]]`` entries sets
   nothing: the flow's first row is the 43rd run, behind the lanes, ``lane16``, ``blocks`` and every mismatch
   sample. With ``-j 8`` signoff ran 8 bench processes at once, and the six lane benches held six of them
   for half an hour while mostly waiting for their ngspice runs, so the flow started 32 minutes in. The
   ``[[bench]]`` entries are now listed longest first for the reader, and the Makefile runs signoff with
   ``-j 48``. signoff's count then only says how many bench processes wait at the pool, since every
   ngspice, Verilator and flow job takes its cores from ``kobus/cores.py``, which holds the machine to its
   cores. Every run of the present configuration up to the flow starts at once (48 runs of about 100).

Ranks in the pool
   With every bench waiting at once, the pool decides the order. Waiting jobs now hold a ticket in the pool's
   ``queue`` folder, named by rank and time of asking, and only the first ticket takes slots. The flow asks
   at rank 3 (4 cores, about 21 minutes), the lanes' transistor runs at rank 2 and the lanes' own block runs
   at rank 1, and every other run at rank 0 in the order it asked. A wide job that is collecting its cores
   gives them back when a higher rank comes to stand ahead of it. A ticket is an flock'd file, so the ticket
   of a job that died is passed over and removed. Since rank 0 now waits until the lanes' runs are placed,
   ``logic``, ``slicer`` and ``dac`` got the 90 minutes of the other short benches.

Block runs side by side
   ``blocks`` ran its delay line, Vref, strobe_rx, clock tree and history runs one after another and then the
   model's four runs one at a time, since a blocks bench asked for an eighth of the cores. It now starts all
   nine through ``characterise.block_runs`` (each in its own folder, the aperture after the Vref run as
   before), and the lane benches ask for as many runs as the pool has cores. ``clock_mc`` runs its strobe_rx
   and clock tree decks together. ``signoff sim`` of ``blocks`` at tt, on a machine whose shared pool other
   runs were using:

   ========= ========== ============= =====================
   Code      CPU (min)  Wall (min)    ngspice runs at once
   ========= ========== ============= =====================
   before    13.36      31.2          2
   after     15.25      13.4          4
   ========= ========== ============= =====================

   All 113 figures other than CPU times were equal to the last digit, and the bench now also prints the CPU
   of the delay line and Vref runs. The CPU rose with the load of the machine (history run 118 against
   149 s, supply step 31 against 49 s). ``clock_mc`` without mismatch gave the blocks bench's figures
   (even against odd 6.2581 ps, strobe_rx duty 1.7535 ps).

The faults' copies
   A fault's copy runs signoff with a share of the cores, ``-j`` divided by the number of faults. With
   ``-j 8`` and three faults that was 2, so ``slicer_tail_width`` ran ``blocks`` at two corners and then at
   the third, each one run at a time, and the faults took 1,458 s. With ``-j 48`` each copy gets 16, so
   all three corners run at once, each with its block runs side by side.

Estimate of the whole check
   The whole check has not been run with these changes. A short event model of the pool (ranks, one core a
   run, the flow on 4 cores for 21 minutes) fed with the block runs above scaled to the 11 CPU minutes that
   ``blocks`` took in the whole check, the lane runs of the README and the samples added since (32 of
   ``slicer_mc`` and ``clock_mc``, 8 of ``tx_mc``) gives about 50 minutes for the rows with the cores busy
   all along and about 8 minutes for the faults, where the delay line's run of about 5 minutes is the
   longest chain of ``blocks``. With about 2 minutes for the install, the tests and the drawn line's check,
   the whole check comes to about 60 minutes on 8 cores, so ``check_time`` stays until a whole check
   measures it. The flow holds 4 cores and uses about 2.7 on average, about 27 core-minutes of the hour.

Measured whole check
   The whole check of commit 4b1db68, with the samples and runs added since (32 samples of ``slicer_mc`` and
   ``clock_mc``, ``tx_mc`` at two strengths, the aperture at the lane's slope, 3 segments over 8 mm), took
   3856 s and 446.8 CPU minutes on 8 cores alone on the machine, 6.95 cores busy on average (7.44 held from
   the pool): its rows 3361 s and its three faults 353 s. The flow started at once and took 24.3 minutes of
   wall time; ``blocks`` took 55.8 minutes of wall time at each corner, its runs asking at the pool's lowest rank, behind the
   lanes'. The hour is missed by 256 s, and ``check_time`` stays in ``signoff/pending`` with that figure.

Time-outs
   A clean clone of commit b47962a checked on another 8-core machine ran 1.76 times slower in wall time and
   CPU alike (6,770 s and 787.2 CPU minutes) and failed: ``blocks`` at every corner, ``logic`` and one
   ``delay_mc`` sample passed their 90 minutes while their runs waited in the pool behind the lanes', so
   26 rows gave no value and two faults could not be judged. A bench's minutes count from its start, waits
   included, and any bench can wait out most of the rows' 56 minutes of wall time on this machine, so every
   bench of ``signoff/kobus.toml`` now has 120 minutes, at least twice the longest wall time of the check of
   commit 4b1db68 (``blocks``, 55.8 minutes). The guards against a hung run are the runs' own time-outs,
   which count once a run holds its cores: one hour for a block run and two for a lane run
   (``kobus.sim.run``), 10 minutes for a Verilator build, and now 90 minutes for the flow's make and 15 for
   its final timing (``flow/run.sh``), about three times their wall time on 4 cores here. The flow's make
   is now one time-out a step (see below).

   ``.ci/run`` prints every bench run's wall time against its bench's minutes, flags one under twice, and
   doubles the check's own wall time against the 120 minutes of CI less what ran before the check
   (``kobus.checktime``). Twice as slow, the check of commit 4b1db68 would need about 128 minutes, so no
   time-out can save such a machine, and ``check_time`` stays in ``signoff/pending`` until the CPU is cut.

The check on a slower machine
   The whole check of commit 431a701 (``.ci/run`` on a clean clone, empty HOME, 8 cores, alone) ran on a
   machine about 1.7 times slower than the one of commit 4b1db68: the same lane decks took 84.5, 83.5 and
   98.6 CPU minutes at tt, ss and ff against 50.8, 50.1 and 59.4, and the flow 135.1 against 62.2. It passed,
   ``SIGNOFF PASS`` on both configurations with 77 rows met and the three faults caught, but took 7,230 s
   (829.6 CPU minutes, 6.88 cores busy): more than CI's 7,200. Its rows took 6,316 s and its faults 657 s;
   44 of its 113 bench runs had less than twice their wall time in their 120 minutes, the longest
   ``blocks`` at 104.9 minutes, most of it waiting at the pool's lowest rank. The CPU of its rows: the lanes
   266.6 minutes, ``lane16`` 125.6, the flow 135.1, ``blocks`` 69.5, ``delay_mc`` 68.7, ``clock_mc`` 44.1,
   ``slicer_mc`` 22.1, ``tx_mc`` 10.5, the rest under 5. The pool was held by 7.5 to 8 cores from the fifth
   minute to the last five, so the rows' wall time is their CPU over the cores, and only less CPU or fewer
   idle holds shorten it. Three changes, meant to move no figure beyond the numerical noise:

   - The flow held 4 cores for all of its 54.9 minutes, and its steps kept 1.0 (synthesis), 1.1
     (floorplan), 1.2 to 2.3 (placement, clock tree), 2.0 (global routing), 3.6 (detailed routing) and 1.3
     (final report) of them busy, about 70 core-minutes held idle. Attempt 1 made the stock flow one step at
     a time, each holding 1, 2 or 4 cores as it keeps them busy, all with the same 4 threads. In the whole
     check of commit 78d3097 the routing then waited 19.5 minutes for its fourth core (09:39 to 09:58 in its
     pool log), holding the three it had collected, since every other slot was held by a lane's run of about
     half an hour. Attempt 2, in ``flow/run.sh`` now, holds 3 cores once for every step, 4 threads each, so
     the flow never waits after its start, holds about 35 core-minutes idle and runs 0.6 of a thread over its
     cores while it routes. Each step keeps its own time-out (90 minutes for the routing, 30 or 40 for the
     others, at least three times its wall time here). Attempt 2 was run only on a stand-in of the stock
     flow's Makefile (each step made in order under one hold of 3, a failing step failing the flow), not
     through the flow itself.
   - ``slicer_tail_width`` is caught at ss only, but a fault simulates its row at every corner of the row,
     so its copy ran ``blocks`` three times (20.0 to 23.1 CPU minutes each). It is aimed at the own row
     ``setup_8mm_ss``, ``setup_8mm``'s figure at ss alone, and its copy runs ``blocks`` once; ``setup_8mm``
     still holds every corner.
   - The delay table's 36 codes, the longest block run (426 to 489 s), set the wall time of a ``blocks`` run
     alone, such as the fault's copy (9.3 to 10.8 minutes). It runs in two parts side by side now
     (``characterise.DELAY_PARTS``): ``signoff sim`` of ``blocks`` at tt alone took 5.1 minutes of wall time
     and 20.8 CPU minutes, the table 426 CPU s against 428, and the figures moved by at most 0.03 ps of the
     delay range (1,375.68 against 1,375.65 ps), 0.00004 UI of setup over 8 mm (0.267487 against 0.267452)
     and 0.02 ps of the line's rise against fall, at the same trained codes.

   The drawn line's check, about 2.5 minutes in which the pool was mostly free, was also run beside the
   slice's (``make signoff``) in a first try of the closing check, and failed: its ``delay`` bench asks the
   pool at rank 0, behind the lanes' block and transistor runs, and its 20 minutes passed before it got a
   core (``delay_range_drawn`` gave no value at any corner). The two checks run one after the other again.

   The closing check of commit 78d3097 (attempt 1 of the flow's holds, the fault at ss, the table in two
   parts) on the same slower machine exited 0 in 7034 s and 822.0 CPU minutes, 7.01 cores busy:
   ``SIGNOFF PASS`` on both configurations, 78 rows met (spec 6446 s), three faults caught (361 s against
   657), 749 pytest tests. The flow gave the same slack (setup 0.2647 ns, hold 0.1439 ns) in 147.1 CPU
   minutes and 80.7 minutes of wall time, the routing's wait included. 166 s under CI's 7200 is no margin,
   so ``check_time`` stays, and the CPU cut of the next item is needed on such a machine.

   A bench's minutes are now 240, twice the longest wait seen here and more than the 120 of CI, so that no
   bench times out by waiting before CI does.

   The check of commit ca39ab7 (the flow's one hold of 3 cores) did not finish within CI's 7,200 s on the
   machine that runs CI, so that machine is at least a few per cent slower than this one, where commit
   78d3097, whose flow held about 20 core-minutes more idle, took 7,034 s. Two changes that move no figure,
   each measured here:

   - The bench processes' own CPU, beyond the analysis time of their ngspice runs, was 25 CPU minutes in the
     check of commit 78d3097 (``blocks`` 8.0, ``clock_mc`` 5.8, ``slicer_mc`` 4.2, ``lane16`` 2.8, the rest
     under 2), most of it jobs waiting in the pool: each polled the queue five times a second, listing and
     sorting it, so the cost grew with the square of the jobs waiting (``blocks`` spent 98.5 to 109 s in
     Python in the rows, where the fault's copy, which hardly waited, spent 9.1 s). A waiting job now blocks
     on the lock of the ticket just ahead of it (``kobus.cores``), and each job that takes its cores wakes
     only the one behind it: 200 jobs waiting 19.5 s for one core held cost 41.8 CPU s polling and 1.5 CPU s
     blocking (one Python process, this machine, the two flows below running).
   - The tests (92 s) and the drawn line's check (about 150 s, its three ``delay`` runs of about 2 minutes and
     its layout checks) ran before the slice's check with one or two cores busy. They run beside it now, at
     the pool's top rank (``make test`` runs the tests beside ``make signoff``, which runs the line's check
     beside the slice's), so that the lanes' runs cannot hold them back as they held the ``delay`` bench in
     the try above. The line's DRC, LVS and extraction are signoff's own tools and take no core from
     the pool, so for about a minute (15 to 32 s each in the closing check) one job more than the cores runs;
     the flow's fourth thread on its 3 held cores does the same while it routes.

   The flow of commit ca39ab7 (one hold of 3 cores, 4 threads) then ran for real, alone on this machine beside
   a second flow: 120.4 CPU minutes and 42.8 minutes of wall time, with the same slack as the check of commit
   78d3097 (setup 0.2647 ns, hold 0.1439 ns) and detailed routing 84 CPU minutes of it. Two tries at its CPU:

   - The stock flow's timing, power and skew reports after every step (``report_metrics``), which no figure
     reads, are skipped (``SKIP_REPORT_METRICS``). Beside a ``blocks`` bench it gave the same figures, and the
     same databases after placement, the clock tree, detailed routing and the final one (their SHA-1 sums
     equal; only the global route's database differs, and the routed one made from it does not). The steps
     other than detailed routing took 1,780 CPU s against 2,010; detailed routing, 84 to 94 CPU minutes here,
     varies with the machine's load by more than the whole saving, so the run's total (127.5 CPU minutes)
     does not show it. Kept.
   - Yosys's area script for ABC (``ABC_AREA``) left 41,859 cells against 38,614, cost 117.6 CPU minutes and
     lost setup slack (0.0755 ns at slow). Not kept.

   The closing check of commit 1fe0d6d (``.ci/run`` on a clean clone, empty HOME, 8 cores, alone on this
   machine) passed every step in 6,485 s and 789.5 CPU minutes (its exit status was not kept), 7.30 cores busy, against 7,034 s and 822.0 for commit
   78d3097: ``SIGNOFF PASS`` on both configurations, 78 rows met (spec 6,117 s against 6,446), three faults
   caught (357 s), 750 pytest tests (390 s beside the check). The pool was held by 7.53 cores on average
   against 7.13. The flow took 129.5 CPU minutes and 46.6 minutes of wall time (147.1 and 80.7 before) with
   the same slack; ``blocks`` spent 9.5 to 10.5 s in Python against 98.5 to 109; the lanes took 92.3, 84.7
   and 104.9 CPU minutes at tt, ss and ff (87.7, 83.8 and 103.3 before), ``lane16`` 41.1, 43.2 and 42.4.
   The check's 108.1 minutes doubled still do not fit CI's 120, so ``check_time`` stays; on the machine that
   runs CI the margin is the 715 s under 7,200 here less however much slower it is.

   The check of the commit after it (the tests and the drawn line's check beside the slice's) did not finish
   within CI's 7,200 s on the machine that runs CI either: ``make signoff`` was stopped by CI's time-out
   with no row failed. Three more tries at the CPU:

   - The delay table's time step. ``tb_delay_codes`` spends 90 % of its CPU loading the devices (144 of
     162 CPU s, 36 codes in one run at tt, alone), at about 4 Newton iterations a time point, and its
     time points are set by the step limit, since some edge is always in flight in the line. At a limit of
     5, 10 (today), 20 and 40 ps it took 360, 162, 121 and 113 CPU s, and gave a range of 1,372.2, 1,375.7,
     1,389.4 and 1,410.8 ps, a largest step of 6.06, 6.16, 6.42 and 14.15 ps, a smallest step of 3.03,
     2.99, 2.92 and -5.83 ps, and rise against fall of 5.79, 6.06, 7.07 and 13.70 ps. 20 ps saves a quarter
     of the table for a picosecond of rise against fall and 0.26 ps of the largest step, so the limit stays
     at 10 ps.
   - The same runs alone: ``signoff sim`` of ``blocks`` beside a flow took 10.6 CPU minutes and 2.9 minutes of
     wall time at tt, and 12.1 and 4.2 at ss, against 22.3 and 24.0 CPU minutes in the whole check of commit
     1fe0d6d. This was first read as the cost of the check's load, eight ngspice runs sharing the cores all
     the time. It was not: the closing check of commit f286746 below gave 12.6, 13.0 and 12.7 CPU minutes
     for ``blocks`` in the check, and its lanes took what they took on the faster machine of commit 4b1db68,
     so these runs were made on a faster machine than the check of commit 1fe0d6d, and the check's load adds
     about a fifth to a block run, not its double.
   - The flow's routing. Yosys's ABC leaves 10,341 buffers in the netlist (8,545 of 39,211 cells are
     ``buf_1``, on flip-flop outputs of fanout 2 to 10 above all), inserted by its own buffering for its
     delay target. The stock flow's ``REMOVE_ABC_BUFFERS`` removes them at the floorplan, and the
     placement's repair then buffered what Liberty's limits need (59 buffers on 43 nets). The flow, run
     alone with ``bash flow/run.sh`` beside two ``blocks`` benches, took 56.3 CPU minutes and 21.5 minutes of
     wall time, with 0 route, antenna, slew, capacitance and fanout violations, setup 0.2787 ns at slow
     (0.2647 before), hold 0.1255 ns at fast (0.1439), the demux groups' setup 1.458 ns and hold 1.493 ns,
     38,867 cells after routing, 38 % utilisation. It was first compared with the 120.4 CPU minutes and
     42.8 minutes of the flow of commit ca39ab7, which had run on the slower machine, and kept as a halving.
     Run again side by side on one machine, each flow from its own clean clone with ``bash flow/run.sh``,
     the flow with the variable (commit f286746) took 61.4 CPU minutes and 22.0 minutes of wall time and the
     flow without it (commit ab67586) 60.8 and 21.9, with the figures above and 38,614 cells (37 %, setup
     0.2647 ns, hold 0.1439 ns, groups 1.4747 and 1.5931 ns) respectively. The variable saves no CPU, costs
     1.8 % of area and 18 ps of hold at fast, and the stock flow marks it deprecated, so it is taken out
     again: the flow is that of commit ab67586. ``flow_cpu`` stays pending at its aim of 30 CPU minutes.

   The closing check of commit f286746 (with ``REMOVE_ABC_BUFFERS``; ``.ci/run`` on a clean clone, empty HOME,
   8 cores, alone on a machine as fast as that of commit 4b1db68) exited 0 in 3,585 s and 435.6 CPU
   minutes, 7.30 cores busy: ``SIGNOFF PASS`` on both configurations, 78 rows met (spec 3,342 s), three
   faults caught (214 s), 751 pytest tests. Its CPU, in minutes: the lanes 52.1, 50.8 and 60.4 at tt, ss and
   ff, ``lane16`` 24.3, 22.6 and 25.2, ``blocks`` 12.6, 13.0 and 12.7, ``slicer_tail_width``'s copy of
   ``blocks`` at ss 13.1, the flow 61.4 (23.9 minutes of wall time), ``delay_mc`` 37.5 (8 samples),
   ``clock_mc`` 21.5 (32), ``slicer_mc`` 10.9 (32), ``tx_mc`` 5.2 (8), ``dac_mc`` 1.5 (8), the drawn line's
   ``delay`` 4.1, the rest under 2 together. Against 446.8 for commit 4b1db68 on such a machine, the fault
   at ss alone saved about 20. ``kobus.checktime`` printed no bench run
   within half its minutes (the tightest ``blocks`` at ff, 55.4 of 240) and the check's 59.6 minutes
   doubled, 119.3, fitting CI's 120 minutes less 0.1 before the check by 0.7 minutes. The aim of 370 CPU
   minutes is missed by 66: with the lane bench at its target of 40 CPU minutes a corner and the flow at its
   aim of 30, and every other bench as here, the check would take about 361. ``lane_cpu``, ``flow_cpu`` and
   ``check_time`` stay in ``signoff/pending``.

   The closing check of commit 3b86d0f (the flow of commit ab67586 again; ``.ci/run`` on a clean clone, empty
   HOME, 8 cores, alone) exited 0 in 3,901 s (the check 3,893 s) and 473.0 CPU minutes, 7.29 cores busy:
   ``SIGNOFF PASS`` on both configurations, 78 rows met (spec 3,676 s), three faults caught (192 s), 751
   pytest tests. Its CPU, in minutes: the lanes 56.9, 57.0 and 64.8 at tt, ss and ff, ``lane16`` 28.0, 27.0
   and 29.0, ``blocks`` 12.5, 13.8 and 12.9, the fault's copy at ss 11.2, the flow 72.3 (27.7 minutes of
   wall time, setup 0.2647 ns, hold 0.1439 ns), ``delay_mc`` 37.5, ``clock_mc`` 22.1, ``slicer_mc`` 10.9,
   ``tx_mc`` 4.6, ``dac_mc`` 1.4, the drawn line's ``delay`` 4.0. Against the check of commit f286746 the
   mismatch benches and ``blocks`` took the same CPU within 6 %, but the lanes 7 to 12 % more, ``lane16`` 15
   to 20 % and the flow 18 % more, with the same decks, and the flow with the same slack as the flow of
   commit ab67586 run alone (60.8 CPU minutes). The lanes' step counts were not kept for the check of commit
   f286746; against those of commit ebd3f3a (README, Earlier whole checks) the lanes at tt and ss took about
   the same accepted time points (16,662 to 17,365 against 16,598 to 17,212) and 15 to 29 % more ngspice CPU
   per time point, and those at ff 19,106 and 19,354 against 16,798 and 17,463. The cause was not traced
   further. No bench run came within half its
   minutes (the tightest ``blocks`` at ss, 61.0 of 240), but the check's 64.9 minutes doubled, 129.8, do not
   fit CI's 120 minutes less 0.1 before the check, by 9.9 minutes. ``check_time`` stays in
   ``signoff/pending``.

   That check still ran more jobs than its pool's cores twice, both written down above as they were made: the
   flow's fourth thread on its 3 held cores while it routed (about 15 minutes), and the drawn line's DRC,
   whose three KLayout decks and extraction signoff runs at once outside the pool, beside the line's delay
   benches for about 10 s (01:26:54 to 01:27:13 in its folder) with every core held. Cause: both holds were
   sized to save idle cores, not to cover every job. Fix: the flow runs 3 threads on its 3 held cores; run
   alone with ``bash flow/run.sh`` (a 78 s check of the drawn line beside it at its start), it took 64.7 CPU
   minutes and 26.7 minutes of wall time, with the same slack to the picosecond (setup 0.2647 ns, hold
   0.1439 ns, groups 1.4747 and 1.5931 ns) and the same 38,614 cells and 37 %. The drawn line's check runs
   before the slice's again, beside the tests, and holds 7 of the pool's cores for all it runs, its benches
   taking theirs from a pool of their own of 4, so its decks and benches never exceed what it holds: by hand
   it took 78 s of wall time and 3.8 CPU minutes, ``SIGNOFF PASS``. Run first, its hold cannot wait behind
   the lanes' runs; it costs about 5 idle core-minutes.

   The closing check of commit c1f513e (those two fixes; ``.ci/run`` on a clean clone, empty HOME, 8 cores,
   alone) exited 0 in 3,700 s (the check 3,694 s) and 442.6 CPU minutes, 7.19 cores busy: ``SIGNOFF PASS``
   for the drawn line first (spec 84 s) and for the slice, 78 rows met (spec 3,392 s), three faults caught
   (204 s), 751 pytest tests. Its CPU, in minutes: the lanes 53.1, 50.2 and 61.6 at tt, ss and ff, ``lane16``
   25.6, 25.0 and 25.7, ``blocks`` 12.9, 13.2 and 13.6, the fault's copy at ss 12.3, the flow 64.4 (27.6
   minutes of wall time, 3 threads, the same slack and 38,614 cells), ``delay_mc`` 37.4, ``clock_mc`` 21.0,
   ``slicer_mc`` 10.7, ``tx_mc`` 4.7, ``dac_mc`` 1.3, the drawn line's ``delay`` 3.7. Its lanes took the same
   accepted time points and iterations as in the check of commit 3b86d0f, count for count, in 4 to 18 % less
   ngspice CPU (1,151 against 1,256 s for the 8 mm lane at tt), so that check's machine did each step
   slower. No bench run came within half its minutes (the tightest ``blocks`` at ff, 56.4 of 240), and the
   check's 61.6 minutes doubled, 123.1, do not fit CI's 120 minutes less 0.1 before the check, by 3.2
   minutes. ``check_time`` stays in ``signoff/pending``.

Mismatch
--------

Four short benches run at tt under signoff's fixed-seed samples. For sample N signoff loads the kit's
``_mismatch`` model sections with ``.option seed=N``, so every device of a run is one draw, and a run keeps
its draw through every ``alter`` and every transient of its control section. Searches therefore stay inside
one ngspice run. Each bench lists only the cells it needs in ``signoff/kobus.toml``. The figures below are from
``signoff sim signoff/kobus.toml BENCH --corner tt --samples N -j 2`` at commits cc87618 and 220126e (the
same bench code) on this 8-core machine, shared with other runs.

============ ======================================== ======= ================================ ==============
Bench        Cells, netlist                           Samples Figures (least to most)          CPU a sample
============ ======================================== ======= ================================ ==============
delay_mc     strobe_delay, extracted                  8       smallest step 1.66 to 3.57 ps,   3.7 min
                                                              largest 5.73 to 7.07 ps,
                                                              range 1368 to 1389 ps
dac_mc       vref_dac, schematic                      8       largest step 8.01 to 8.69 mV,    9 s
                                                              smallest 7.20 to 7.90 mV
slicer_mc    rx_slicer, schematic                     16      offset sigma 6.44 / 7.40 /       19 s
                                                              10.6 mV at 50 / 29 / 71 %,
                                                              sampling instant sigma 0.99 ps
                                                              rising, 0.65 ps falling
clock_mc     strobe_rx, rx_clktree, rx_slicer,        8       strobe_rx duty sigma 2.79 /      35 s
             rx_demux4, schematic                             1.93 ps, even against odd
                                                              skew sigma 2.77 ps
============ ======================================== ======= ================================ ==============

All samples of the four benches together took 40.8 CPU minutes (delay_mc 29.8, dac_mc 1.2, slicer_mc 5.2,
clock_mc 4.6), inside the 45 aimed for, when run one bench at a time. In the whole check of commit ebd3f3a, beside
the other benches, they took 45.5 (delay_mc 34.8, dac_mc 1.2, slicer_mc 4.9, clock_mc 4.7), and every sample gave
the same figures as above.

Delay line under mismatch
   ``delay_mc`` runs 46 codes of the extracted line in one transient of ``tb_delay_codes.sp``: every tap
   change (15 to 16, 31 to 32, up to 239 to 240), the steps 0 to 16 of the first interval, and 255 for the
   range (``kobus.delayline.MISMATCH_CODES``). A fine step moves one leg to the later tap whatever its
   strength, so only a step that also moves a mux can lose its sign, and the first interval has the
   shortest delays of any, so its codes cost the least. With only strobe_delay in its cell list the line is
   driven by a kit inverter and loaded by rx_clktree's input inverter. Mismatch in strobe_rx or the tree would
   move every code alike. Without mismatch the 46 codes took 197 CPU s (13,672 time points, 54,772
   iterations); the 36 codes of ``blocks``, driven by strobe_rx into the whole tree, take about 7 CPU minutes.
   Under mismatch every step of every sample is positive. The smallest step sat at 15 to 16 in five samples
   and at 111 to 112, 191 to 192 and 207 to 208 in the others, and the smallest of all was 1.66 ps (seed 7)
   against 2.97 ps without mismatch. Each sample took 200 to 235 CPU s in ngspice.

Vref DAC under mismatch
   ``dac_mc`` runs the static sweep of ``tb_vref_levels.sp`` at all 64 codes. Over 8 samples the steps stay
   between 7.20 and 8.69 mV and the ends between 29.13 and 29.15 % and 70.85 and 70.87 % of the supply, so the
   DAC holds both mismatch rows with 1.3 mV to spare on the step.

Slicer offset
   ``tb_slicer_offset.sp`` holds one slicer loaded as in the decision testbench. Its input is ref plus a
   trial offset, set by ``alter`` between transients, and each trial is judged by q after the second of two
   clock edges. Ten rounds of bisection over 60 mV either side find the offset to 0.12 mV, at ref of 50 %, then
   29 % and 71 % of the supply. ``kobus.slicer`` rebuilds every bracket from the printed trials and fails a
   search whose ends do not decide both ways. Over 16 samples the sigma is 6.44 mV at 50 %, 7.40 mV at 29 %
   and 10.6 mV at 71 % (means 2.95, 1.86 and 4.86 mV). The stretch row's mean plus and minus 3 sigma is
   -16.4 to 22.3 mV. The row at half the supply holds the budget's stated 7 mV. The rows at the two ends
   missed the stated 7 mV, so the stated sigma at each end was raised to the measured figure, rounded up to
   the next half mV (7.5 mV at 29 %, 11 mV at 71 %), and the budget now takes the offset sigma at the trained
   Vref, between those three points (``model.budget.offset_sigma_mv``). At the trained code 31 (unit 75 of the
   151-unit ladder, 49.7 % of VDD) that is 7.0 mV, so the trained margins do not move, while a
   lane trained near the top of the range would be charged up to 73 mV of whole height for the offset
   instead of 47 mV.

   The cause at 71 % was found by a hand run of the same deck with the same 16 seeds, with the latch devices
   XM5 to XM8 taken out of the mismatch (``mm_ok=0``): the sigmas fell to 4.44, 5.42 and 6.49 mV. The latch's
   devices (1.2/0.2 um NMOS, 0.6/0.13 um PMOS) thus set about 8 mV of the 10.6 at 71 %, where the PMOS pair
   is nearly off and only the NMOS pair amplifies ahead of the latch. The latch was kept small for the cold
   decision at mid-rail (see "Precharge of p and n to VDD" under Receiver), which has 23 ps left against
   its row, so it is not enlarged here.

Sampling instant under mismatch
   The same run then searches the sampling instant about the slicer's own threshold, ref at half the supply
   plus the offset just found, so that the offset is not counted again as time. The data edge is the aperture
   testbench's (from 300 mV beyond the threshold to the overdrive past it in 80 ps) and crosses the threshold
   at a trial time after the second clock edge. Eleven rounds over -250 to 350 ps find the latest crossing
   still taken to 0.3 ps, for rising and for falling data, read against the clock's mid-swing at the slicer.
   The overdrive is the budget's at the eye's edge without Vref ripple, 26.5 mV, because the ripple comes from
   the DAC's transient, which this bench does not run. The data comes from a B source, which sets no
   breakpoints at the ramp's corners, so the instant search holds the time step to 2 ps. A 10 ps step moved
   the rising instant by 0.65 ps and the falling one by 0.07 ps at tt without mismatch, and saved 7 of the
   run's 16 CPU s, so 2 ps stays. Without mismatch the
   instants are 30.7 ps rising and 29.5 ps falling, against 30.8 ps for both in the aperture run at 28.6 mV.
   Over 16 samples the sigma is 0.99 ps rising and 0.65 ps falling (means 29.8 and 30.1 ps).

   The first run of ``slicer_mc`` failed in 10 of 16 samples, because the reader compared the deck's own
   threshold with its rebuilt bracket to 1 nV while the log prints six digits. The check now allows 1 uV.

strobe_rx and the clock tree under mismatch
   ``clock_mc`` runs ``tb_strobe_rx.sp`` and ``tb_clock_tree.sp`` with their loads, as ``blocks`` does. It
   prints the signed duty error of each of the two receivers (mean rising less mean falling delay, inn 10 %
   short and inp 10 % short) and the tree's even against odd error, the even-to-odd spacing less the input's
   half period. Over 8 samples the duty error has a sigma of 2.79 ps (mean -2.50 ps) and 1.93 ps (mean
   -1.29 ps), and the even against odd error 2.77 ps (mean 7.46 ps, 6.26 ps without mismatch). One receiver
   serves a slice, so 3 sigma of the worse case with the 1.75 ps of the typical run gives 10.1 ps, just over
   the plan's 10 ps for strobe_rx. That stands in ``signoff/pending`` as ``strobe_rx_duty``. The input
   inverters of strobe_rx are 1/2 um at the minimum length, where the kit's threshold mismatch is about 11 mV
   for the NMOS.

Stated sigmas and the margins
   The budget now charges three timing terms that matching sets, each from a stated sigma that an own row
   holds to the bench's measured sigma. Each stated sigma is the first measurement's rounded up to the next
   half ps: strobe_rx duty 3 ps (2.79 measured), even against odd 3 ps (2.77) and sampling instant 1 ps
   (0.99). A row that fails later raises its sigma to the measured figure. Note that 8 samples fix a sigma
   only to about 27 % (one standard error) and 16 samples to about 18 %.

   ====================================== ========= ==================================================
   Term                                   Charged   Rule
   ====================================== ========= ==================================================
   strobe_rx duty mismatch                9.0 ps    3 sigma, one receiver a slice
   clock tree even against odd mismatch   9.0 ps    3 sigma, one tree a slice
   slicer sampling instant across slice   6.7 ps    half the range of 36 slicers, 3.33 sigma, as the
                                                    offset, whole width
   ====================================== ========= ==================================================

   The terms are charged against the margins and kept out of the error table, since the model's table is
   built from the nominal blocks and training's codes do not move with them. ``blocks`` at tt (``signoff sim``,
   strobe_delay extracted, model margins) trained the same codes as before (1, 31, 114 over 8 mm and 1, 31,
   122 over 4 mm) and gave setup and hold of 0.173 / 0.199 UI over 8 mm and 0.306 / 0.321 UI over 4 mm,
   against 0.198 / 0.224 and 0.331 / 0.346 UI in the whole check of commit e88da0b. The BER estimate over
   8 mm went from -81 to -68.9 (log10). Every margin lost the 12.3 ps a side (0.025 UI) that the three terms
   add. ss and ff were not run; since their codes cannot move either, their margins drop by the same
   0.025 UI, to about 0.263 / 0.234 UI (8 mm) and 0.232 / 0.221 UI (4 mm) at ss, and 0.322 / 0.322 UI and
   0.363 / 0.384 UI at ff (computed from the whole check of commit e88da0b, not run). The whole check of
   commit ebd3f3a then ran every corner: 0.263 / 0.234 and 0.232 / 0.222 UI at ss, 0.322 / 0.322 and
   0.364 / 0.385 UI at ff, with the same codes, and log10 BER over 8 mm of -68.9, -53.3 and -197 (model).

Every mismatch charged
~~~~~~~~~~~~~~~~~~~~~~

Seed sets
   Every sigma row was run once on two more seed sets, ``signoff sim signoff/kobus.toml BENCH --corner tt
   --samples N --seed S`` with S = 2 and 3, outside CI (schematic, strobe_delay extracted, this machine shared
   with other runs). The default set is the rows' own (no ``--seed``). Sigmas in mV or ps:

   ===================================== ======= ======= ======= ======= =========
   Row (bench, samples)                  Default Seed 2  Seed 3  Stated  Was
   ===================================== ======= ======= ======= ======= =========
   slicer offset at 50 % (slicer_mc, 32)  6.62    4.60    5.03    7       7
   slicer offset at 29 %                  6.42    7.92    7.54    8       7.5
   slicer offset at 71 %                  9.84    10.73   8.88    11      11
   sampling instant, rising data          0.892   0.792   0.763   1       1
   sampling instant, falling data         0.718   0.619   0.654   1       1
   strobe_rx duty inn (clock_mc, 32)      2.64    3.43    2.62    3.5     3
   strobe_rx duty inp                     2.69    2.33    2.60    3.5     3
   tree even against odd                  3.86    4.70    4.79    5       3
   line rise less fall 160 (delay_mc, 8)  11.01   7.53    6.02    11.5    new
   line rise less fall 240                9.76    7.92    4.10    11.5    new
   launch, rising, strength 1 (tx_mc, 8)  9.16    13.17   9.73    13.5    new
   launch, falling, strength 1            6.09    5.63    7.37    13.5    new
   even bit width, strength 1             3.14    2.49    4.94    5       new
   launch, rising, strength 2             4.60    5.14    4.44    5.5     new
   launch, falling, strength 2            3.50    3.76    5.18    5.5     new
   even bit width, strength 2             1.70    1.53    2.89    3       new
   ===================================== ======= ======= ======= ======= =========

   The slicer and clock rows took 32 samples on every set, the rows now 32 too. Each stated sigma that a set
   exceeded was raised to the largest figure rounded up to the next half unit, and none was lowered: the
   offset at 29 % from 7.5 to 8 mV (seed 2's 7.92 mV), strobe_rx's duty from 3 to 3.5 ps (3.43 ps) and the
   tree's even against odd from 3 to 5 ps (the default set's 3.86 ps already passed the old 3 ps at 32
   samples, where it had given 2.77 ps at 8). With the duty sigma at 3.5 ps, 3 sigma and the 1.75 ps of the
   typical run give 12.0 ps against the plan's 10 ps (``strobe_rx_duty`` in ``signoff/pending``). The
   line's rise less fall took its stated 11.5 ps from the largest code of the three sets at the time the
   rows were written; the default set's figures at codes 160 and 240 are those of the whole check of commit
   4b1db68.

The line's rise against fall
   ``delay_mc`` prints rise less fall at the 16 codes that one mux carries whole (32m on the even mux,
   32m + 16 on the odd) and its change from each of them to the next, 16 codes on. The odd slicer's clock is
   the line's falling output, so this is an error of the same kind as strobe_rx's duty, and the budget
   charges 3 sigma of a stated sigma at every code, one line a slice. The nominal figure at the trained code
   stays in the odd slicer's clock, as before.

The transmit half
   ``tx_mc`` runs one data pin's tx_ser8 and tx_driver into pad_esd_tx, the bump, the 8 mm channel between
   its two neighbours held low, and pad_esd_rx with both slicers, under one mismatch sample, and prints the
   launch of rising and falling bits at the pad from the mean of the bench's ck1 and ck1b edges, and the
   width of the even and odd bits. Each kind of transition after two lone bits is averaged, so the history
   at the pad is the same for all of them. It runs at strength 1 and at strength 2, one ngspice run each
   (about 20 CPU s for 14 ns at tt). At strength 1 the single segment's slow edge at the pad turns its own
   mismatch into 9 to 13 ps of launch sigma; at 2 segments it is 4.4 to 5.2 ps. One set at strengths 3 and 4
   gave 4.54 and 4.54 ps (rising) and 1.73 and 1.66 ps (width), no more than at 2, so the budget takes
   strength 2's sigmas for strengths 2 to 4. One delay code serves 18 pins, so the launch is charged at half
   the range of 18 pins (3.13 sigma a side) and the width at 3 sigma: 84.4 and 15 ps of width at strength 1,
   34.4 and 9 ps at 2 to 4.

Mismatch at ss and ff
   ``make mismatch CORNER=ss`` and ``CORNER=ff`` ran once (the rows' sample counts, schematic but for the
   extracted line, default seeds; tx_mc at strength 2 by a run of its own). Sigmas unless said:

   ================================= ============ ============ ============
   Figure                            tt (rows)    ss           ff
   ================================= ============ ============ ============
   line's weakest step, 8 samples    1.96 to      1.77 ps      1.46 ps
                                     2.1 ps
   line rise less fall, code 160     6.0 to 7.5   21.9         7.14
   line rise less fall, code 240     4.1 to 7.9   17.4         6.78
   Vref DAC's largest step           8.69 mV      8.09 mV      11.39 mV
   slicer offset at 50 / 29 / 71 %   6.62 / 6.42  not measured 6.95 / 7.71
                                     / 9.84                    / 11.46
   sampling instant rising / falling 0.89 / 0.72  not measured 0.95 / 0.91
   strobe_rx duty inn / inp          2.64 / 2.69  3.14 / 3.38  2.24 / 2.15
   tree even against odd             3.86         5.18         2.85
   launch rising / falling, s1       9.16 / 6.09  15.6 / 12.7  4.21 / 2.83
   even width, s1                    3.14         11.5         1.87
   launch rising / falling, s2       4.60 / 3.50  5.72 / 5.51  4.87 / 2.59
   even width, s2                    1.70         4.19         1.67
   ================================= ============ ============ ============

   The slowest corner has the largest mismatch in time: its devices have the least overdrive, so the same
   threshold mismatch moves a delay most. The budget now charges, at ss and ff, the larger of the typical
   stated sigma and the corner's figure rounded up (``model.budget.CORNER_SIGMAS_PS``): at ss the line's rise
   against fall 22 ps, the tree's even against odd 5.5 ps and strength 1's launch and width 16 and 12 ps; at ff
   the slicer's offset at 71 % 11.5 mV. The rows still hold tt.

   Two figures miss: the Vref DAC's largest step at ff was 11.39 mV in one of 8 samples against the
   specification's 10 mV, which its row holds at tt (``vref_step_ff`` in ``signoff/pending``), and at ss the
   sampling-instant search of ``slicer_mc`` left the slicer undecided (q between 20 and 80 % of the supply
   440 ps after the clock edge) at an end of the search in 21 of 32 samples, so the slicer's sigmas are not
   measured at ss (``slicer_mc_ss``). Its cause is not found yet.

   The first ``make mismatch CORNER=ss`` stopped after ``delay_mc``, whose rows at ss missed the typical corner's
   stated sigma, because make ends a recipe at the first command that fails, so the other benches never ran at
   that corner. The recipe now runs every bench and fails at the end if any failed.

Margins with every term charged
   The ``blocks`` runs at tt, ss and ff of commit 3d2a6c5 (``signoff sim ... blocks``, model on transistor
   block runs, strobe_delay extracted) trained from strength 1 as before and read 0.039 / 0.052 UI over 8 mm
   and 0.172 / 0.173 UI over 4 mm at tt, and 0.118 / 0.098 and 0.086 / 0.085 UI at ss, with 124 and 148 ps a
   side charged: every new term but the corner sigmas and strength 2's transmit sigmas, which came after.
   Strength 1 over 8 mm spends 84 ps of width on the pins' launch alone. The charged margins at each
   strength's best codes (the middle of its widest passing run in the error table, as training centres it),
   from the same characterisations with the present budget:

   ======== ======== ============= ============= ============= =============
   Corner   Length   1 segment     2 segments    3 segments    4 segments
   ======== ======== ============= ============= ============= =============
   tt       8 mm     0.082 / 0.064 0.240 / 0.257 0.293 / 0.273 0.295 / 0.285
   tt       4 mm     0.188 / 0.185 0.271 / 0.272 0.301 / 0.281 0.298 / 0.294
   ss       8 mm     closed        0.155 / 0.137 0.196 / 0.182 0.207 / 0.209
   ss       4 mm     0.057 / 0.003 0.207 / 0.205 0.216 / 0.209 0.225 / 0.210
   ff       8 mm     0.204 / 0.184 0.297 / 0.316 0.318 / 0.305 0.316 / 0.312
   ff       4 mm     0.229 / 0.243 0.314 / 0.307 0.320 / 0.308 0.321 / 0.308
   ======== ======== ============= ============= ============= =============

   (setup / hold in UI, with strength 2's transmit sigmas at 5 and 2 ps at every corner, before the seed sets
   raised them to 5.5 and 3 ps and ss's run to 6 and 4.5 ps there, which takes about 0.01 UI more from the 2 to
   4 segment columns at tt and ff and about 0.02 UI at ss.) ss is the worst corner, and it
   needs 3 segments over 8 mm and 2 over 4 mm. The slice's answer for now is training's minimum-strength
   register, which the controller writes with 3 for 8 mm and 2 for 4 mm (``model.bench.MIN_STRENGTH``);
   ``blocks`` and the lanes train from it, and ``blocks`` prints the strength that its own corner needs
   (``charged_strength_8mm`` and ``_4mm``). Per-bit deskew, the next block, removes the static part of these
   terms.

   The whole check of commit 4b1db68 (``.ci/run`` on a clean clone, 8 cores) then trained 3 segments over 8 mm
   and 2 over 4 mm at every corner and read, with every term charged, 0.267 / 0.272 and 0.263 / 0.264 UI at tt,
   0.161 / 0.175 and 0.187 / 0.187 UI at ss, and 0.300 / 0.304 and 0.297 / 0.306 UI at ff (model on that
   check's block runs). ``blocks`` gave ``charged_strength_8mm`` of 2, 3 and 1 and ``charged_strength_4mm``
   of 1, 2 and 1 at tt, ss and ff. Both lanes carried 256 bits with no error at every corner, and the energy
   over 8 mm at tt is 1.52 pJ per bit at 3 segments (1.31 pJ at 1 segment in the whole check of commit
   fddb6be), against the specification's 8 pJ.
