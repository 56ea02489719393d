# kobus

kobus is the data slice of an HBM-style memory PHY on the IHP SG13G2 open PDK (1.2 V CMOS, sg13_lv devices). One
slice carries 16 data pins, 2 DBI pins and a forwarded differential strobe at 2 Gb/s per pin over a 4 mm or 8 mm
silicon-interposer trace. The driver is unterminated full-swing CMOS, the receiver is half rate with two StrongARM
slicers per pin, and the strobe is delayed at the receiver by a trained code so that each slicer samples near its eye
centre. Every block of the data path is a hand-written transistor netlist simulated in ngspice with the kit's models.
The logic (``rtl/``, SystemVerilog) trains the slice: the same RTL sequencer, run in Verilator around the model's error
tables, chooses the drive strength, the Vref code and the delay code that the transistor lane then runs with.

What sets the slice apart is its strobe delay line, the one block drawn. Seventeen buffer taps two cap-loaded stages
apart feed an even and an odd mux, and 16 identical legs interpolate between the two, so one code step moves one leg
to the later tap: every step has the same sign at every corner and under mismatch, and a mux only changes while no leg,
or one leg, uses it. The logic steps the applied code one code at a time, so a code change cannot cut or swallow a
strobe pulse. Its layout is drawn by a short klayout.db script (``layout/strobe_delay.py``), passes the kit's DRC and
LVS, and its extracted netlist is what every bench simulates.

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

## How the slice is trained

The model (``model/``) superposes the driver's rising and falling edge responses through the channel at each
strength, with the neighbours' crosstalk responses and a correction for edges that end a run of one, two or three
bits (a single segment is current-limited, so its short pulses cross early), all from transistor block runs at the
corner. The strobe's flight and strobe_rx's delay come from a strobe run at each strength, since the strobe pair is
driven at the data's trained strength. From them it
takes the worst-case eye by peak-distortion analysis and, for every strength, Vref code and delay code, the errors
that one pin's PRBS7 checker would count in a training window of 16 words (the error table). The sequencer
``train_seq`` runs in Verilator against that table: a coarse delay sweep, a Vref search, fine centring on the
earliest complete passing run, for each strength from the weakest that the minimum-strength register allows
(``doc/training.rst``). The ``lane`` bench sets that register from its model's worst-case eye at the RX bump, so
the strength it trains to meets the eye rows (500 mV, 0.55 UI).

The transistor lane then runs at the trained codes. Its demux outputs, read at their measured ck4 edges, are
replayed through ``rx_gearbox`` and the RTL aligner in Icarus; bits are compared at the fixed read latency of
4 word clocks, and the latency is counted in word clocks from the edge at which a word enters ``tx_gearbox``.

## Results

Every bench simulates strobe_delay from its extracted layout (capacitance only) and the other blocks from their
schematics; model figures say so. Each figure names the run that made it. The blocks figures below come from the
`signoff run` of the last whole check on a clean clone (`.ci/run`, 8 cores, see CI below), so every corner ran
under the same load.

### Strobe delay line (extracted layout)

Run: `signoff run signoff/strobe_delay.toml` (kind analog): the kit's KLayout DRC deck finds nothing, Magic and
netgen match the layout to `circuits/strobe_delay.spice` (545 devices, 37 ports), and its `delay` bench runs the
extracted line alone, driven by a kit inverter, at codes 0, 1, 15, 16, 31, 32, 127, 128, 254 and 255. The
planted layout fault `cmim_plate_open` fails LVS.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| Range, code 0 to 255 | 1376 ps | 1820 ps | 1073 ps | at least 600 ps |
| Delay at code 0 | 584 ps | 838 ps | 413 ps | (untapped line: 1.47 / 1.96 / 1.14 ns) |
| Largest / smallest step at these codes | 5.4 / 3.1 ps | 7.9 / 4.1 ps | 4.4 / 2.2 ps | at most 20 ps, monotonic |
| Rise minus fall, largest | 3.5 ps | 17.6 ps | 9.1 ps | aim 10 ps |
| Area / wiring | 4294 um2 / 583 fF | | | |

`make code-step` (outside CI) stepped the extracted line across the tap changes 15/16, 31/32 and 127/128 at four
phases of the strobe: the narrowest pulse at its output was 456 ps at ss and 482 ps at ff against 500 ps, and no
pulse was cut or swallowed. The layout is in `doc/plots/strobe_delay_layout.png`.

### Lane (transistors, trained codes)

The table below is from the whole check before the line was drawn (untapped line, schematic). Of the lanes of the
last whole check, on the extracted tapped line, those at ss had finished when these figures were written: 0 errors
in 272 bits over 8 mm and over 4 mm, trained codes 2, 31, 29 and 1, 31, 28, eye at the RX bump over 8 mm 921 mV
and 0.81 UI, latency 4 word clocks with shift 0 on both channels, the lane's own setup / hold 0.30 / 0.49 UI over
8 mm, 1.34 pJ/bit over 8 mm, model against lane 3.7 / 9.9 % on eye height / width; each transistor lane took 2101
to 2201 CPU s for 191 ns and the lane bench 107 CPU minutes. The tt and ff lanes were still running.

Every lane bench characterises its corner (the block runs are shared with the blocks bench of the same corner
through `build/runs`), builds the model's error tables, trains both channels with the RTL sequencer in Verilator, and
runs the 8 mm and 4 mm lanes at the codes it found: 352 PRBS7 bits sent per
lane, with both neighbours and the strobe pair's neighbour sending PRBS7 at their own phases. Bits are compared at
the trained word alignment and the fixed read latency, through `rx_gearbox` (sent words 4 to 20, 272 bits).

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| PRBS7 errors / bits compared, 8 mm | 0 / 272 | 0 / 272 | 0 / 272 | error-free, at least 254 bits |
| PRBS7 errors / bits compared, 4 mm | 0 / 272 | 0 / 272 | 0 / 272 | error-free, at least 254 bits |
| Trained codes 8 mm (segments, Vref, delay) | 1, 29, 37 | 2, 31, 68 | 1, 31, 52 | |
| Trained codes 4 mm | 1, 31, 45 | 1, 30, 67 | 1, 31, 59 | |
| Eye at the RX bump, 8 mm | 803 mV, 0.69 UI | 917 mV, 0.81 UI | 1122 mV, 0.89 UI | 500 mV and 0.55 UI at ss |
| Eye at the RX bump, 4 mm | 1136 mV, 0.90 UI | 801 mV, 0.79 UI | 1244 mV, 0.91 UI | |
| Latency, both channels | 4 word clocks | 4 | 4 | at most 4, equal at every corner |
| FIFO write-to-read slack, 8 / 4 mm | 4.57 / 4.63 ns | 4.37 / 4.37 ns | 5.23 / 4.30 ns | positive |
| Lane's own setup / hold, 8 mm | 0.23 / 0.44 UI | 0.26 / 0.50 UI | 0.40 / 0.49 UI | (transistor figure beside the model's margins) |
| Lane's own setup / hold, 4 mm | 0.35 / 0.51 UI | 0.24 / 0.47 UI | 0.44 / 0.51 UI | |
| Energy per bit, 8 mm | 1.36 pJ | 1.31 pJ | 1.62 pJ | at most 8 pJ at tt (stretch 5 pJ) |
| Model against lane, eye height / width, 8 mm | 14.4 / 10.1 % | 4.2 / 9.9 % | 5.8 / 5.6 % | within 20 % |

No rate is claimed from these runs: 272 bits prove only that the lane carries data at the corner. The 8 mm energy
at tt splits into 0.16 pJ for the serialiser, 0.58 pJ for the driver and its wire (one segment), 0.26 pJ for the
two slicers, 0.02 pJ for the two demuxes and 0.34 pJ for one eighteenth of the strobe path.

The lane's own setup and hold are read from its waveforms (slicer clock against the crossings of rx_in through
Vref, every bit, no jitter or aperture). At ff the trained codes now sample near the middle of the eye; in the
run before the model's launch and strobe terms were mended they sampled 0.04 UI after a data crossing. At tt and
ss the clocks sit 0.08 to 0.12 UI before the centre of the lane's own opening, still 0.23 UI or more from a
crossing, although the model's composed clock edge agrees with the lane's within 19 ps; the remaining offset
lies between the model's eye centre and the lane's and is not explained yet (design notes, "Sampling point against the lane's own eye").

### Blocks and the model (transistors and the model)

Run: the `blocks` bench of the same `signoff run` at tt, ss and ff.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| Channel loss at 1 GHz, 4 mm / 8 mm (channel model) | 1.33 / 2.65 dB | 1.61 / 3.23 dB | 1.07 / 2.14 dB | 1.2 to 1.6 / 2.5 to 3.1 dB at tt |
| Strobe delay range (extracted) | 1376 ps | 1820 ps | 1073 ps | at least 600 ps |
| Largest / smallest delay step (extracted, 48 codes) | 6.0 / 3.0 ps | 7.9 / 4.1 ps | 4.8 / 2.3 ps | at most 20 ps, monotonic |
| Delay rise minus fall, largest (extracted) | 6.2 ps | 11.7 ps | 11.0 ps | aim 10 ps |
| Lowest / highest Vref | 29.14 / 70.86 % | 29.14 / 70.86 % | 29.14 / 70.86 % | at most 30 / at least 70 % |
| Largest Vref step | 7.95 mV | 7.55 mV | 8.35 mV | at most 10 mV, monotonic |
| Vref settling after a full-scale step | 95 ns | 119 ns | 79 ns | at most 160 ns (own row) |
| strobe_rx duty error / delay | 1.8 / 151 ps | 1.7 / 196 ps | 1.9 / 118 ps | aim 10 ps |
| Strobe path against supply, at the predicted code | 2.09 ps/mV | 3.15 ps/mV | 1.79 ps/mV | |
| Trained setup / hold, 8 mm (model) | 0.217 / 0.232 UI | 0.261 / 0.267 UI | 0.355 / 0.353 UI | at least 0.15 UI |
| Trained setup / hold, 4 mm (model) | 0.336 / 0.341 UI | 0.247 / 0.239 UI | 0.390 / 0.406 UI | at least 0.15 UI |
| BER estimate, 8 mm, log10 (model) | -646 | -1135 | -2236 | at most -15 (stretch) |
| Training time (model and logic) | 36.8 us | 67.5 us | 37.9 us | |

The margins are those of the worse slicer at the codes the RTL sequencer trained to, read from a peak-distortion
eye that carries the pulse-history corrections, with every budget term charged: slicer aperture (15.6 ps at tt from the aperture deck), the strobe path against 25 mV of stated supply
noise (52 ps at tt, 79 ps at ss), strobe_rx duty error, skew across the slice, one delay step each side, and on
the voltage side an assumed slicer offset sigma of 7 mV (no mismatch run yet), one Vref step each side, kickback
ripple, 25 mV of supply noise and 14 mV of thermal noise. The BER estimate assumes Gaussian noise of 4.1 mV sigma
and Gaussian jitter of 7.5 ps sigma at tt on top of those fixed terms, so it says only that the budget's noise
cannot close the eye.

Plots: `doc/plots/channel_loss.png` (channel model), `doc/plots/delay_line.png` (delay line at tt, 48 codes,
extracted, written by `python3 benches/kobus_bench.py blocks` run outside signoff after `make extract`),
`doc/plots/strobe_delay_layout.png` (the drawn line, `make layout-plot`), `doc/plots/driver_steps.png` (driver step responses, schematic), `doc/plots/margin_scan.png` (errors
against delay code and the passing region of Vref against delay code over 8 mm at tt, model, from
`tests/cases/model_tt.json`) and `doc/plots/training_trace.png` (codes and window errors against word clocks
while the RTL trains on the same table).

### Logic

Run: `python3 benches/logic_bench.py` by hand on the committed typical-corner case (the whole check runs the
same bench). `kobus_slice` passes Verilator's lint with -Wall, no output is unknown after reset in Icarus, and
all 50 cases of the self-checking bench pass, in five groups that are rows of their own:

| Group | Cases | What they show |
|---|---|---|
| training | 29 | both lengths, the insertion delay stepped through one UI, four divider phases, the DAC's settling, a Vref range that ends above code 0, a run that widens at the rechecked Vref, neighbours with and against the victim, the minimum-strength register; stored edges equal the table's own run within a code |
| drift | 4 | a 2 ps/us supply ramp that re-centring follows with PRBS traffic, at 4 mm and near both ends of the delay range, and a 350 ps step that ends in a slip and retraining |
| mission | 6 | 1,276 random and worst-case controller words after training, each back exactly 4 word clocks later; re-centring granted (pauses of 249 words, nothing moved without a grant) and refused (no probe, the unchecked bit after DRIFT_BUDGET words); the ramp with the grant refused (the bit at 16.4 us, the margin used up at 67.4 us); a step with the grant given (53 words sent between the step and the probe, then retraining) |
| failure codes | 8 | stuck low and high, no strobe, a zero seed, no passing point, runs too narrow (margin), data two words late (alignment), a short watchdog (time-out) |
| DBI | 3 | the encoder alone, and random and worst-case words through the slice's pins with DBI on, at most 4 transitions a bit-time with the DBI pin |

Training takes 4464 word clocks over 8 mm and 4597 over 4 mm on those tables. The bench trains in Verilator
(a build of about 27 CPU s, then 0.1 to 1 CPU s a case); in Icarus an 8 mm training took 5 to 9 CPU s and a drift
case about 55. The planted fault `recentre_sign` (re-centring that steps the wrong way) fails the drift group.
`doc/plots/training_trace.png` is written by the bench when it runs by hand.

The controller sees `trained`, `update_request`, `update_grant`, `tx_data`, `rx_data` and `rx_valid`: words are
taken while `trained` is high, PRBS traffic is off and a pause is not both requested and granted, and come
back 4 word clocks later.
Re-centring waits for the grant, in the manner of the PHY-initiated update of the DDR PHY Interface. The
registers and the pause and retraining times are in `doc/training.rst`.

### Crossed corners

`make crossed-corners` ran each block's short characterisation once at four crossings (schematic, outside CI).
strobe_rx's old amplifier had 155 ps of duty error at ss, 1.14 V and -40 C; the new inverter-leg receiver has
at most 2.7 ps at every corner and crossing. At that same crossing the slicer does not resolve 5 mV at a mid-rail
reference (listed in `signoff/pending`). Every other block met its rows at every crossing: delay range 1176 to
2251 ps with steps of 4.1 to 9.4 ps, Vref 29.14 to 70.86 % with settling of at most 151 ns, the clock tree's
dividers in phase 4 with a 64-bit capture correct, and the driver edges inside their range.

Rows not met yet, and every part of the specification not built yet, are listed in `signoff/pending`, which CI
prints.

## Tools

The project needs `signoff`, the sign-off command of this machine, which judges every row of the specification
against the locked limits in `signoff/kobus.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off; while
rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`. It also needs ngspice 45 with OSDI, the IHP SG13G2
kit under `$PDK_ROOT/ihp-sg13g2`, Icarus Verilog 13, Verilator 5 (lint and training), and Python 3 with numpy, scipy,
scikit-rf, matplotlib and pytest (`requirements.txt`, installed by `make install`, which every bench target runs).

## Use

From a fresh clone:

| Command | What it does |
|---|---|
| `make lane` | block runs, the model, training in Verilator and the whole transistor lane at the typical corner, through `signoff sim` (`CORNER=ss` or `ff` for another) |
| `make blocks` | every block's characterisation, the model, training and the margins at the typical corner |
| `make logic` | the logic bench: 50 cases of `kobus_slice` around the model's typical-corner tables in Verilator, and the reset test in Icarus |
| `make lint` | Verilator's lint of the RTL with -Wall |
| `make layout` | draws the strobe delay line, `build/gds/strobe_delay.gds` (`make layout-plot` also writes `doc/plots/strobe_delay_layout.png`) |
| `make extract` | the drawn line's netlist with its wiring, `build/extracted/strobe_delay.spice`, through `signoff extract` |
| `make test` | the layout, pytest, then `signoff run` of `signoff/strobe_delay.toml` and `signoff/kobus.toml`, after printing the pending list (CI runs this) |
| `make crossed-corners` | each block's short characterisation at four crossings of supply, temperature and passives (outside CI) |
| `make delay-sweep` | all 256 codes of the extracted delay line at one corner (outside CI) |
| `make code-step` | the extracted delay line stepped across tap changes while the strobe runs, at one corner (outside CI) |
| `make channel` | regenerates the channel ladders from `channel/generate.py` |

Finished ngspice runs are kept in `build/runs` under a digest of everything the deck reads, so the blocks and
lane benches of a corner make each block run once, and a planted fault's copy reruns only the decks that reach
the changed cell. `KOBUS_RUN_CACHE=0` runs every deck afresh.

`tests/cases/model_tt.json` is the typical-corner characterisation that the logic bench trains on, since that bench
runs no corner; it is written by `python3 -m model.characterise --case tests/cases/model_tt.json` and must be
remade when a circuit changes. `doc/plots/margin_scan.png` is written by `python3 -m model.bench --case
tests/cases/model_tt.json --plot doc/plots/margin_scan.png`, and `doc/plots/training_trace.png` by the logic bench
when run by hand (`python3 benches/logic_bench.py`).

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, SPICE subcircuits with the reason for each size beside the device |
| `rtl/` | the logic, one SystemVerilog module a file |
| `model/` | edge responses, peak-distortion eye, budget, error tables, margins, BER and model agreement |
| `channel/` | the channel generator and the ladders it wrote |
| `kobus/` | bench and measurement code: deck writers, PRBS, bit comparison, eye, energy, channel model, Icarus and Verilator runs |
| `benches/` | the command benches `blocks`, `lane` and `logic`, the lane testbench `lane.sp` and the logic testbenches |
| `tests/` | pytest tests of every measurement; inputs the project wrote are in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design notes, training rules, plots |
| `signoff/` | the configuration, the locked limits and the pending list |

## CI

`.ci/run` installs what the checks use, checks for ngspice, signoff, Icarus, Verilator and KLayout, runs
`make test`, and prints the wall time, the core count and the CPU minutes of everything it ran, then each bench's
own CPU.

The whole check of the drawn line (clean clone, empty HOME, 8 cores, started on the commit that judges the Vref
search against an instant DAC) passed `signoff/strobe_delay.toml` in about 8 minutes (DRC, LVS, extraction, the
`delay` bench at three corners and the layout fault) and finished the blocks benches (17.6 to 18.7 CPU minutes
each) and the logic bench; its six transistor lanes were still running when this was written, so its verdict,
wall time and CPU total are not recorded here. The run before it stopped at its lanes after its logic bench
missed one case (design notes, "Vref search judged at the wrong delay code").

On a clean clone with an empty HOME (8 cores), the last complete run, of the untapped line, took 3816 s of wall time and 339.9 CPU minutes and
ended in `SIGNOFF OPEN`: 312 pytest tests passed, every row not listed in `signoff/pending` was met at every
corner, and both planted faults were caught (`recentre_sign` by the logic bench, `dac_tap_swap` by
`vref_monotonic` at every corner; 606 s for the two). The `signoff run` spent 86.7, 82.7 and 93.1 CPU minutes on
the lane benches at tt, ss and ff and 11.8, 11.9 and 10.9 on the blocks benches, which took 25 of their block runs
from the lane benches through `build/runs`; each transistor lane ran 1549 to 1825 CPU s for 191 ns, and the logic
bench took 865 s of wall time. Every figure in the tables above is the same in this run and in the one before it,
made before unused serialiser code was removed (3541 s, 315.5 CPU minutes; the difference is the machine's load), and the run before the shared
block runs took 3663 s and 387.7 CPU minutes. By our estimate the whole check still needs about 50 minutes on
8 cores at the least (the lane runs alone take 25 to 30 minutes after about 15 minutes of block runs, and the
faults follow), against the 45 aimed for, and its 316 to 340 CPU minutes cannot fit CI's 120 minutes on 2 cores
(`lane_cpu` in `signoff/pending`).
