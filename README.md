# kobus

kobus is the data slice of an HBM-style memory PHY on the IHP SG13G2 open PDK (1.2 V CMOS, sg13_lv devices). One
slice carries 16 data pins, 2 DBI pins and a forwarded differential strobe at 2 Gb/s per pin over a 4 mm or 8 mm
silicon-interposer trace. The driver is unterminated full-swing CMOS, the receiver is half rate with two StrongARM
slicers per pin, and the strobe is delayed at the receiver by a trained code so that each slicer samples near its eye
centre. Every block of the data path is a hand-written transistor netlist simulated in ngspice with the kit's models.
The logic (`rtl/`, SystemVerilog) trains the slice: the same RTL sequencer, run in Verilator around the model's error
tables, chooses the drive strength, the Vref code and the delay code that the transistor lane then runs with.

## Block diagram

```
word 16b/125M -> tx_gearbox (RTL) -> byte 8b/250M -> tx_ser8 (7 x tx_mux2) -> tx_driver (4 segments)
    -> pad_esd_tx -> bump -> 3-trace RLGC channel, 4/8/16 mm -> bump -> pad_esd_rx
    -> rx_slicer even | rx_slicer odd (ref: vref_dac) -> rx_demux4 even | rx_demux4 odd -> rx_gearbox (RTL) -> word

strobe: ck1 -> tx_strobe (replica of the last mux stage) -> tx_driver x 2 -> channel pair -> pad_esd_rx x 2
    -> strobe_rx -> strobe_delay (17 taps, 16-leg interpolator) -> rx_clktree (36 slicer clocks, /2 and /4 per phase, divider reset)

logic: kobus_slice = prbs7 per pin, dbi_ac per byte, tx_gearbox, rx_gearbox with rx_align, train_seq, regs,
       delay_select (the delay line's 33 control lines)
```

## Results

The whole check of commit 6247c46 (`.ci/run` on a clean clone with an empty HOME, 8 cores; `SIGNOFF PASS` on
both configurations) gave, at the trained codes of each corner and length:

| Corner | Length | Errors / bits compared | Eye at the RX bump | Trained setup / hold, every term charged | Energy per bit | Latency |
|---|---|---|---|---|---|---|
| tt | 8 mm | 0 / 256 | 1196 mV, 0.96 UI | 0.267 / 0.272 UI (strength 3) | 1.52 pJ | 4 word clocks |
| tt | 4 mm | 0 / 256 | 1200 mV, 0.95 UI | 0.263 / 0.264 UI (strength 2) | 1.20 pJ | 4 word clocks |
| tt | 16 mm (stretch) | 0 / 144 | 871 mV, 0.74 UI | 0.089 / 0.137 UI (strength 2) | 1.85 pJ | 4 word clocks |
| ss | 8 mm | 0 / 256 | 1068 mV, 0.91 UI | 0.161 / 0.175 UI (strength 3) | 1.34 pJ | 4 word clocks |
| ss | 4 mm | 0 / 256 | 1095 mV, 0.94 UI | 0.187 / 0.187 UI (strength 2) | 1.06 pJ | 4 word clocks |
| ss | 16 mm (stretch) | 0 / 144 | 736 mV, 0.71 UI | 0.039 / 0.070 UI (strength 3) | 1.68 pJ | 4 word clocks |
| ff | 8 mm | 0 / 256 | 1268 mV, 0.97 UI | 0.300 / 0.304 UI (strength 3) | 1.72 pJ | 4 word clocks |
| ff | 4 mm | 0 / 256 | 1267 mV, 0.97 UI | 0.297 / 0.306 UI (strength 2) | 1.35 pJ | 4 word clocks |
| ff | 16 mm (stretch) | 0 / 144 | 1152 mV, 0.94 UI | 0.258 / 0.275 UI (strength 2) | 2.22 pJ | 4 word clocks |

Errors, bits, the eye, energy and latency are from the transistor lanes (`lane` and `lane16`: 256 bits compared
over 4 mm and 8 mm, 144 over 16 mm, through `rx_gearbox` at the trained alignment); the margins are the model's
(`blocks`, on transistor block runs at the corner) at the trained codes with every term of the budget charged,
against the specification's 0.15 UI. Over 16 mm, a stretch with no margin row, they are `lane16`'s model margins
at its trained codes, below 0.15 UI at tt and ss once every mismatch term is charged. Training starts at 3 segments over 8 mm
and 2 over 4 mm (the minimum-strength register, set from these margins at ss). The datasheet
(`doc/datasheet.rst`) gives the rest: the trained codes, the lanes' own margins and the model's BER estimates
with the noise and jitter they assume, every budget term with its source, the blocks, mismatch, the logic and
the flow.

## Design

The strobe delay line departs from the specification's description. The specification describes buffer taps with
switched cap_cmim loads; the line drawn here has 17 buffer taps two cap-loaded stages apart, with fixed cap_cmim
loads, feeding an even and an odd mux, and 16 identical legs interpolate between the two. One code step moves one
leg to the later tap, so every step has the same sign at every corner and under mismatch. We made that change for
two measured reasons (design review, "Strobe delay line before drawing"): the fixed loaded chain put 1.15 to
1.97 ns of delay on the strobe that the data does not share, which left the trained margins at ss under 0.20 UI once
supply noise was charged against it, and switching a load while the strobe runs cut a pulse in 15 to 30 % of
changes. The logic steps the applied code one code at a time, and a mux only changes while no leg, or one leg,
uses it, so a code change cannot cut or swallow a strobe pulse. The line is drawn by a short klayout.db script
(`layout/strobe_delay.py`), passes the kit's DRC and LVS, and its extracted netlist is what every bench simulates.

The model (`model/`) superposes the driver's edge responses through the channel, the neighbours' crosstalk and a
correction for short runs, all from transistor block runs at the corner, takes the worst-case eye by peak-distortion
analysis, and writes for every strength, Vref code and delay code the errors that one pin's PRBS7 checker would count
in a training window (the error table). `train_seq` trains against that table in Verilator (`doc/training.rst`),
and the transistor lane then runs at the codes it found; its demux outputs are replayed through `rx_gearbox` in
Icarus at the fixed read latency of 4 word clocks.

## Datasheet and benches

The datasheet (`doc/datasheet.rst`) is written for an integrator: the slice's pins, registers, controller
handshake, training and re-centring, and the figures of one whole check at tt, ss and ff. Its tables cover the
lanes over 8, 4 and 16 mm (errors and bits compared, trained codes, eye at the RX bump, the lane's own and the
model's margins, BER estimates with the noise and jitter they assume, latency, energy by supply), the drawn
delay line, the Vref DAC, mismatch, the logic bench and the flow, and each row names the bench that printed it
and says transistors or model. `doc/datasheet.py` writes those tables (`doc/datasheet_figures.rst`) and the
datasheet's plots in `doc/plots` from a whole check's run folders: `make datasheet` after `make test`, or
`python3 doc/datasheet.py BUILD/signoff --commit COMMIT` for a check run elsewhere. It fails on a missing log,
figure or plot input rather than leave a cell blank. The committed tables and plots are from the whole check
of commit 6247c46, whose `build/signoff/kobus/spec/values.csv` holds every row's figure. strobe_delay is
simulated from its extracted layout (capacitance only), the other blocks from their schematics.

`signoff/strobe_delay.toml` (kind analog) holds the drawn line to the kit's KLayout DRC deck, to an LVS match
by Magic and netgen against `circuits/strobe_delay.spice`, and to its range on the extracted line alone; the
planted layout fault `cmim_plate_open` fails LVS. In `signoff/kobus.toml` the planted faults
`slicer_tail_width` (the slicer's tail at a tenth of its width) fails the model's setup margin over 8 mm at ss,
`dac_tap_swap` fails the DAC's monotonic row, and `recentre_sign` (re-centring that steps the wrong way) fails
the logic bench's drift group.

Each `lane` bench characterises its corner with its own block runs, trains both channels with the RTL sequencer
and runs the 8 mm and 4 mm lanes at the codes it found: 352 PRBS7 bits sent with both neighbours and the strobe
pair's neighbour sending PRBS7 at their own phases, 256 compared through `rx_gearbox` at the trained alignment
and the fixed latency of 4 word clocks. Each `lane16` bench does the same over 16 mm with its own block runs over
that length: 240 bits sent, one PRBS7 period and the start-up, 144 compared. The `blocks` bench characterises every block at the corner, builds the
model, trains on it and reads the margins of the worse slicer at the trained codes with every budget term
charged. The logic bench runs 99 cases in six groups (training, quiet eye, drift, mission, failure codes, DBI),
each group a row of its own. The quiet eye trains on the model's tables of tt, ss and ff with no supply or thermal
noise (`tests/cases/model_tt.json`, `model_ss.json` and `model_ff.json`, which `make case` writes), and the other
groups on the typical corner's.
`flow/run.sh` (`make flow`, and the `flow` bench) takes `kobus_slice` through the stock OpenROAD-flow-scripts
flow in `build/flow`, or the bench's own folder, with `FLOW_CORES` threads (4 unless given) from the machine's
pool of cores. The flow's own `make lvs` fails as installed, and the script runs neither it nor the kit's DRC.

Longer runs outside CI on the extracted line: `make delay-sweep` found every one of the 256 steps positive at
every corner (2.97 to 6.25 ps at tt, 4.06 to 7.92 ps at ss, 2.22 to 5.10 ps at ff; design notes, "All codes of
the extracted line"), and `make code-step` stepped the line across tap changes with the strobe running at ss and
ff with no pulse cut or swallowed, the narrowest 456 ps against 500. Two plots come from `make blocks` run by
hand at tt rather than from the datasheet: `doc/plots/delay_line.png` (delay against code, extracted) and
`doc/plots/driver_steps.png` (the driver's step responses, schematic).

Rows not met yet, and every part of the specification not built yet, are listed in `signoff/pending`, which CI
prints.

## Commands

From a fresh clone:

| Command | What it does |
|---|---|
| `make test` | the layout, then pytest beside `signoff run` of `signoff/strobe_delay.toml` (7 cores of the pool held) and, after it, of `signoff/kobus.toml` (CI runs this) |
| `make lane`, `make lane16`, `make blocks`, `make slicer`, `make dac` | one bench at the typical corner through `signoff sim` (`CORNER=ss` or `ff` for another) |
| `make mismatch` | the five mismatch benches (`delay_mc`, `dac_mc`, `slicer_mc`, `clock_mc`, `tx_mc`) with their rows' sample counts through `signoff sim`, at the typical corner or at `CORNER=ss` or `ff` |
| `make logic` | the logic bench: the cases of `kobus_slice` around the model's typical-corner tables |
| `make tb TB=tb_slicer_aperture CORNER=ss` | one plain testbench of `benches/` by hand, its generated includes written into `build/bench/tb/` |
| `make case` | remakes `tests/cases/model_tt.json`, `model_ss.json` and `model_ff.json`, the characterisations the logic bench trains on, each with a digest of the files it was made from (a test fails when they change) |
| `make layout`, `make extract` | draws the delay line, and its netlist with wiring through `signoff extract` |
| `make datasheet` | the datasheet's tables and plots from the whole check in `build/signoff` |
| `make delay-sweep`, `make code-step`, `make crossed-corners` | longer runs outside CI: all 256 codes, code steps with the strobe running, each block at four crossings |
| `make strobe-drift` | outside CI: the strobe path against the data path at -40, 25 and 110 C at tt, and the drift rate re-centring must follow |
| `make lint` | Verilator's lint of the RTL with -Wall |
| `make flow`, `make flow-plot` | the logic through the stock OpenROAD flow in `build/flow` (3 threads on the 3 cores it holds: 64.7 CPU minutes and 26.7 minutes of wall time run alone; 72.3 and 27.7 with 4 threads on 3 cores in the whole check of commit 3b86d0f), and its placement picture |

Every block run is a plain ngspice testbench in `benches/` (`tb_<block>_<what>.sp`, and `lane.sp` for the whole
lane), completed by generated includes of the corner, the cells, its parameters and stimulus. Benches share no
results: each bench runs every deck it needs in its own folder, every time.

## Tools

The project needs `signoff`, the sign-off command of this machine, which judges every row of the specification
against the locked limits in `signoff/kobus.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. A
failure on a check that a row of `signoff/pending` names (a key `NAME:CHECK`) gives `SIGNOFF OPEN`; the rows there
now are the project's own (parts not built yet, a plan figure missed, and the project's CPU and time aims), which
CI prints and signoff does not judge. It also needs ngspice 45 with OSDI, the IHP SG13G2
kit under `$PDK_ROOT/ihp-sg13g2`, KLayout, Icarus Verilog 13, Verilator 5, OpenROAD-flow-scripts with its
OpenROAD and Yosys in `$FLOW_HOME` (the `flow` bench), and Python 3 with numpy, scipy, scikit-rf, matplotlib and
pytest (`requirements.txt`, installed by `make install`); the placement picture uses Pillow, which matplotlib
brings.

## CI

`.ci/run` installs what the checks use, runs `make test`, and prints the wall time, the cores and the CPU minutes
of the whole, the most cores its jobs held at once from the machine's pool (`kobus/cores.py`), then each run's
own CPU and wall time after its folder.

The last whole check, of commit 6247c46, ran on a clean clone with an empty HOME on 8 cores, alone on a machine
about 1.8 times slower than that of commit c1f513e (its lanes ran the same time points and iterations, count for
count, in 1.7 to 1.9 times the ngspice CPU: 2162 / 2207 s at tt, 1958 / 2102 s at ss and 2562 / 2442 s at ff over
8 / 4 mm). It took 7058 s of wall time and 829.7 CPU minutes, 7.05 cores busy on average, and exited 0:
`signoff/strobe_delay.toml` gave `SIGNOFF PASS` (spec 119 s), 756 pytest tests passed beside the checks, and
`signoff/kobus.toml` gave `SIGNOFF PASS` with its 79 rows met (spec 6465 s) and its three planted faults caught
(454 s). Its jobs held at most 8 of the 8 cores of its pool at once (742 jobs), 7.46 on average.
`kobus.checktime` printed that every bench run stayed within half its minutes (the tightest `blocks` at ff, 107.4
of 240) and that the check's 117.6 minutes doubled, 235.3, do not fit CI's 120 minutes, by 115.3 minutes. The
check itself fitted CI's 120 minutes by 2.4. The results table above, the datasheet's tables and its plots come
from this check.

The whole check before it, of commit c1f513e, ran on a clean clone with an empty HOME on 8 cores, alone on the
machine. It took 3694 s of wall time (3700 s for all of `.ci/run`) and 442.6 CPU minutes, 7.19 cores busy on
average, and exited 0: `signoff/strobe_delay.toml` gave `SIGNOFF PASS` first (spec 84 s), holding 7 cores of the
pool, 751 pytest tests passed beside the checks, and `signoff/kobus.toml` gave `SIGNOFF PASS` with its 78 rows
met (spec 3392 s) and its three planted faults caught (204 s). Its jobs held at most 8 of the 8 cores of its
pool at once (645 jobs), 7.67 on average. `kobus.checktime` printed that no bench run came within half its
minutes (the tightest `blocks` at ff, 56.4 of 240) and that the check's 61.6 minutes doubled, 123.1, do not fit
CI's 120 minutes less 0.1 before the check, by 3.2 minutes (`check_time` in `signoff/pending`). Its lane runs,
as the lane bench printed them (schematic, 352 bits each over 191 ns):

| Lane run | tt | ss | ff |
|---|---|---|---|
| ngspice CPU, 8 / 4 mm | 1151 / 1224 s | 1067 / 1132 s | 1487 / 1432 s |
| Accepted time points, 8 / 4 mm | 17,010 / 17,365 | 16,662 / 17,304 | 19,354 / 19,106 |
| Newton iterations, 8 / 4 mm | 72,820 / 75,265 | 66,429 / 70,851 | 90,254 / 88,068 |

The check of commit 3b86d0f before it (3893 s, 473.0 CPU minutes, 64.9 minutes doubled missing by 9.9) ran the
same lanes in the same time points and iterations, count for count, in 4 to 18 % more ngspice CPU, so its
machine did each step slower (design notes, The check on a slower machine); its flow ran 4 threads on 3 held
cores and its drawn line's check beside the slice's, both more jobs than held cores, which commit c1f513e
ended. The check of commit f286746 (3585 s, 435.6 CPU minutes, 59.6 minutes doubled fitting by 0.7) set the
stock flow's `REMOVE_ABC_BUFFERS`, which was then found to save no CPU and taken out again. The release check
was not run on these commits.

The check's CPU by bench, in CPU minutes, against the aim of 370 for the whole check on the machine that runs
it. The aim column takes the lane bench at its target of 40 a corner (`lane_cpu`), the flow at its aim of 30
(`flow_cpu`) and every other bench as in the check of commit f286746; it comes to about 361. The checks of
commits 6247c46 and 1fe0d6d ran on machines about 1.8 and 1.7 times slower.

| Bench | Runs in one check | 6247c46 (slower machine) | c1f513e | 3b86d0f | f286746 | 4b1db68 | 1fe0d6d (slower machine) | Aim |
|---|---|---|---|---|---|---|---|---|
| `lane` | 3 | 96.0 / 90.7 / 104.1 | 53.1 / 50.2 / 61.6 | 56.9 / 57.0 / 64.8 | 52.1 / 50.8 / 60.4 | 50.8 / 50.1 / 59.4 | 92.3 / 84.7 / 104.9 | 40 / 40 / 40 |
| `lane16` | 3 | 43.1 / 41.7 / 43.5 | 25.6 / 25.0 / 25.7 | 28.0 / 27.0 / 29.0 | 24.3 / 22.6 / 25.2 | 24.2 / 22.1 / 23.8 | 41.1 / 43.2 / 42.4 | as f286746 |
| `blocks` | 3, and 1 at ss for `slicer_tail_width` | 25.4 / 26.7 / 24.9, and 27.1 | 12.9 / 13.2 / 13.6, and 12.3 | 12.5 / 13.8 / 12.9, and 11.2 | 12.6 / 13.0 / 12.7, and 13.1 | 12.0 / 11.9 / 11.9 (the fault's three runs not stated) | 22.3 / 24.0 / 22.7 (the fault's run not stated) | as f286746 |
| `flow` | 1 | 130.2 (54.1 minutes of wall time, 3 threads on 3 cores) | 64.4 (27.6 minutes of wall time, 3 threads on 3 cores) | 72.3 (27.7, 4 threads on 3 cores) | 61.4 (23.9) | 62.2 (24.3) | 129.5 (46.6) | 30 |
| `delay_mc`, `clock_mc`, `slicer_mc`, `tx_mc`, `dac_mc` | 8, 32, 32, 8 and 8 samples at tt | 76.1, 45.4, 20.3, 13.0 and 2.7 | 37.4, 21.0, 10.7, 4.7 and 1.3 | 37.5, 22.1, 10.9, 4.6 and 1.4 | 37.5, 21.5, 10.9, 5.2 and 1.5 | not stated per bench | not stated per bench | as f286746 |
| `delay` (strobe_delay), `dac`, `slicer`, `logic` and the faults' `dac` and `logic` | 3, 3, 1 at ss, 1, 3 and 1 | 5.5, 0.7, 0.5, under 1, 1.0 and under 1 | 3.7, 0.5, 0.2, under 1, 0.4 and under 1 | 4.0, 0.4, 0.2, under 1, 0.5 and under 1 | 4.1, 0.5, 0.3, under 1, 0.5 and under 1 | | | as f286746 |
| Whole check, pytest and layout checks included | | 829.7 | 442.6 | 473.0 | 435.6 | 446.8 | 789.5 | 370 |

## Release check

`signoff run signoff/strobe_delay.toml --release` and `signoff run signoff/kobus.toml --release` last ran on a
clean clone of commit fddb6be, before the work of commit 4b1db68, with an empty HOME, from 09:33 to 11:20 on 23 December 2026, beside
that commit's whole check (Earlier whole checks). Both exited 0. strobe_delay printed `SIGNOFF PASS strobe_delay: 5 passed; not applicable: lock, lef,
rebuilt, goals`, with its rows (2 of 2) met and its layout fault caught. kobus printed `SIGNOFF PASS kobus: 2
passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals`, with all 60 rows met at every
corner (spec 5315 s), the stretch row `prbs_16mm` met at tt, ss and ff (0 errors in 144 bits each), and the
three faults caught (1018 s). signoff judges no row of `signoff/pending`: the rows that stand there now are the
project's own aims and findings outside the rows of the specification: `lane_cpu`, `flow_cpu` and `check_time`
(the cost of the check, not the slice, each with its recorded attempts in the design notes), `strobe_rx_duty` and
`line_rise_fall` (the plan's 10 ps aims, missed under mismatch and charged by the budget while the margin rows are
met), `vref_step_ff` (the Vref DAC's step under mismatch at ff, outside its row's corner) and `slicer_mc_ss` (the
slicer's mismatch bench, which does not finish at ss).

## Earlier whole checks

The whole check of commit 1fe0d6d ran on a clean clone with an empty HOME on 8 cores, alone on a
machine about 1.7 times slower than that of commit 4b1db68 (the same lane decks took 1.5 to 1.8 times the CPU).
It took 6485 s of wall time and 789.5 CPU minutes, 7.30 cores busy on average, and every step passed (its exit status was not kept; `kobus.checktime`, run
again on its folders, exits 0): 750 pytest tests
passed and `signoff/strobe_delay.toml` gave `SIGNOFF PASS`, both beside the slice's check, and
`signoff/kobus.toml` gave `SIGNOFF PASS` with its 78 rows met (spec 6117 s) and its three planted faults caught
(357 s). Its jobs held at most 8 of the 8 cores of its pool at once (647 jobs), 7.53 on average. The lane
benches took 92.3, 84.7 and 104.9 CPU minutes at tt, ss and ff, `lane16` 41.1, 43.2 and 42.4, `blocks` 22.3,
24.0 and 22.7, and the flow 129.5 CPU minutes and 46.6 minutes of wall time. `kobus.checktime` printed that no
bench run came within half its minutes (the tightest `blocks` at ff, 101.6 of 240) and that the check's 108.1
minutes doubled do not fit CI's 120 by 96.2 minutes. The check of commit ca39ab7 did not finish within CI's
7200 s on the machine that runs CI (design notes, The check on a slower machine). The release check was not run on
these commits.

The whole check of commit 4b1db68 ran on a clean clone with an empty HOME on 8 cores, alone on the
machine. It took 3856 s of wall time and 446.8 CPU minutes, 6.95 cores busy on average, and exited 0: 735 pytest
tests passed, `signoff/strobe_delay.toml` gave `SIGNOFF PASS`, and `signoff/kobus.toml` gave `SIGNOFF PASS` with its
73 rows met (spec 3361 s) and its three planted faults caught (353 s). Its jobs held at most 8 of the 8 cores of
its pool at once (703 jobs), 7.44 on average. The lane benches took 50.8, 50.1 and 59.4 CPU minutes at tt, ss and
ff, `lane16` 24.2, 22.1 and 23.8, `blocks` 12.0, 11.9 and 11.9, and the flow 62.2 CPU minutes and 24.3 minutes of
wall time. The results table, the datasheet's tables and its plots come from this check's run folders. The
release check was not run on this commit.

The whole check of commit fddb6be (with `lane16`) ran on a clean clone with an empty HOME on 8 cores
while the release check above ran beside it from its own pool of cores, so 16 ngspice runs shared the machine.
It took 6442 s of wall time and 365.6 CPU minutes and exited 0: 620 pytest tests passed,
`signoff/strobe_delay.toml` gave `SIGNOFF PASS`, and `signoff/kobus.toml` gave `SIGNOFF PASS` with its 60 rows
met (spec 5304 s) and its three planted faults caught (1008 s). Its jobs held at most 8 of the 8 cores of its
pool at once (501 jobs). The lane benches took 45.2, 44.4 and 47.7 CPU minutes, `lane16` 21.6, 21.8 and 22.4,
`blocks` 11.0, 11.6 and 10.2, and the flow 56.2 CPU minutes and 21.3 minutes of wall time.

On a clean clone of commit ebd3f3a with an empty HOME on 8 cores it took
4551 s of wall time and 333.7 CPU minutes and exited 0: 578 pytest tests passed, `signoff/strobe_delay.toml` gave
`SIGNOFF PASS`, and `signoff/kobus.toml` gave `SIGNOFF PASS` with its 60 rows met (spec 3116 s) and its three
planted faults caught (1307 s). Its jobs held at most 8 of the 8 cores at once (426 jobs). The last whole check, of commit 8c7237f (the same code, with the flow report computing its CPU
minutes once), took 4674 s of wall time and 349.9 CPU minutes on 8 cores on a clean clone with an empty HOME and
exited 0, with every row met and the three faults caught (1256 s); its flow took 72.1 CPU minutes and 29.4
minutes of wall time.

| Bench | Runs in one check | CPU minutes each (tt / ss / ff) |
|---|---|---|
| `lane` | 3 | 49.0 / 47.8 / 52.2 (30.5, 31.2 and 31.1 minutes of wall time) |
| `blocks` | 3, and 3 for `slicer_tail_width` | 11.1 / 12.8 / 11.3, and 10.8 / 11.6 / 11.1 |
| `delay` (strobe_delay) | 3 | 1.2 / 1.1 / 1.1 |
| `slicer` | 1 at ss | 0.2 |
| `dac` | 3, and 3 for `dac_tap_swap` | 0.1 to 0.2 |
| `delay_mc`, `dac_mc`, `slicer_mc`, `clock_mc` | 8, 8, 16 and 8 samples at tt | 34.8, 1.2, 4.9 and 4.7 for all samples |
| `logic` | 1, and once for `recentre_sign` | under 1 (374 s of wall time beside the other benches, 20 s for the fault's copy) |
| `flow` | 1 | 63.1 (26.8 minutes of wall time on 4 cores) |

signoff starts the `flow` bench about 25 minutes into the check, once one of the 8 benches it runs at once has
ended, and the `slicer_tail_width` fault reruns `blocks` at every corner after the rows (about 22 minutes). The
check misses the plan's 60 minutes on 8 cores and the project's aim of about 200 CPU minutes (`check_time` in
`signoff/pending`); the lane bench's 40 CPU minutes a corner (`lane_cpu`) and the flow's 30 (`flow_cpu`) are missed
too. CPU figures of equal work moved by up to a quarter between whole checks on this machine, with the load that
ran beside them: in that of commit bf22fb8, with two by-hand flow runs beside it, the lane benches took 39.8,
38.4 and 42.0 CPU minutes and `blocks` 9.0, 9.5 and 8.9. The lane bench also prints each lane's accepted time
points and Newton iterations, which do not depend on the machine. In the whole check of commit ebd3f3a each lane
ran 191 ns:

| Lane run | tt | ss | ff |
|---|---|---|---|
| ngspice CPU, 8 / 4 mm | 1043 / 1127 s | 1006 / 1041 s | 1143 / 1230 s |
| Accepted time points, 8 / 4 mm | 16,642 / 17,212 | 16,598 / 17,122 | 16,798 / 17,463 |

Global routing in the flow sees each lower layer with its own adjustment (`flow/fastroute.tcl`), which took the
flow from 93.4 to about 62 CPU minutes; detailed routing is still three quarters of it (design notes, Routing
time).
