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
schematics; model figures say so. Unless a table says otherwise, its figures come from one complete whole check:
`.ci/run` on a clean clone of commit 3eb13a7 with an empty HOME on 8 cores (see CI below), so every corner ran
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

Every lane bench characterises its corner (the block runs are shared with the blocks bench of the same corner
through `build/runs`), builds the model's error tables, trains both channels with the RTL sequencer in Verilator,
and runs the 8 mm and 4 mm lanes at the codes it found: 352 PRBS7 bits sent per lane, with both neighbours and the
strobe pair's neighbour sending PRBS7 at their own phases. Bits are compared at the trained word alignment and the
fixed read latency, through `rx_gearbox` (sent words 4 to 20, 272 bits).

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| PRBS7 errors / bits compared, 8 mm | 0 / 272 | 0 / 272 | 0 / 272 | error-free, at least 254 bits |
| PRBS7 errors / bits compared, 4 mm | 0 / 272 | 0 / 272 | 0 / 272 | error-free, at least 254 bits |
| Trained codes 8 mm (segments, Vref, delay) | 1, 30, 114 | 2, 31, 30 | 1, 31, 107 | |
| Trained codes 4 mm | 1, 31, 122 | 1, 31, 29 | 1, 31, 113 | |
| Eye at the RX bump, 8 mm | 816 mV, 0.69 UI | 923 mV, 0.82 UI | 1131 mV, 0.90 UI | 500 mV and 0.55 UI at ss |
| Eye at the RX bump, 4 mm | 1140 mV, 0.90 UI | 811 mV, 0.78 UI | 1253 mV, 0.91 UI | |
| Latency, both channels | 4 word clocks | 4 | 4 | at most 4, equal at every corner |
| FIFO write-to-read slack, 8 / 4 mm | 5.06 / 5.12 ns | 4.84 / 4.84 ns | 4.73 / 4.81 ns | positive |
| Lane's own setup / hold at the sampling instant, 8 mm | 0.31 / 0.35 UI | 0.41 / 0.39 UI | 0.45 / 0.42 UI | at least 0.15 UI (own rows) |
| Lane's own setup / hold at the sampling instant, 4 mm | 0.44 / 0.43 UI | 0.41 / 0.36 UI | 0.48 / 0.46 UI | at least 0.15 UI (own rows) |
| Model's slicer clock less the lane's, even / odd, 8 mm | -18 / -21 ps | -12 / -22 ps | -25 / -28 ps | |
| Energy per bit, 8 mm | 1.31 pJ | 1.26 pJ | 1.55 pJ | at most 8 pJ at tt (stretch 5 pJ) |
| Model against lane, eye height / width, 8 mm | 13.3 / 8.7 % | 3.7 / 8.5 % | 5.0 / 4.4 % | within 20 % |
| ngspice CPU, 8 / 4 mm lane (191 ns each) | 2038 / 2146 s | 1972 / 2088 s | 2157 / 2262 s | |

No rate is claimed from these runs: 272 bits prove only that the lane carries data at the corner. The 8 mm energy
at tt splits into 0.16 pJ for the serialiser, 0.57 pJ for the driver and its wire (one segment), 0.17 pJ for the
two slicers, 0.02 pJ for the two demuxes and 0.38 pJ for one eighteenth of the strobe path.

The lane's own setup and hold are read from its waveforms: every slicer clock edge plus the corner's sampling
delay (the middle of the slicer's aperture from the aperture run of the same bench) against the crossings of
rx_in through Vref, every bit, no jitter and no aperture width. They are the project's own rows, at least
0.15 UI at every corner, so a lane that training centres badly fails even while its bits pass.

### Blocks and the model (transistors and the model)

Run: the `blocks` bench of the same whole check at tt, ss and ff.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| Channel loss at 1 GHz, 4 mm / 8 mm (channel model) | 1.33 / 2.65 dB | 1.61 / 3.23 dB | 1.07 / 2.14 dB | 1.2 to 1.6 / 2.5 to 3.1 dB at tt |
| Strobe delay range (extracted) | 1376 ps | 1820 ps | 1073 ps | at least 600 ps |
| Largest / smallest delay step (extracted, 48 codes) | 6.0 / 3.0 ps | 7.9 / 4.1 ps | 4.8 / 2.3 ps | at most 20 ps, monotonic |
| Delay rise minus fall, largest (extracted) | 6.2 ps | 11.7 ps | 11.0 ps | aim 10 ps |
| Lowest / highest Vref | 29.14 / 70.86 % | 29.14 / 70.86 % | 29.14 / 70.86 % | at most 30 / at least 70 % |
| Largest Vref step | 7.95 mV | 7.55 mV | 8.35 mV | at most 10 mV, monotonic |
| Vref settling after a full-scale step | 99 ns | 119 ns | 100 ns | at most 160 ns (own row) |
| strobe_rx duty error / delay | 1.8 / 151 ps | 1.7 / 196 ps | 1.9 / 118 ps | aim 10 ps |
| Strobe path against supply, at the predicted code | 2.10 ps/mV | 3.15 ps/mV | 1.78 ps/mV | |
| Slicer aperture from the eye edge's overdrive (28.6 / 28.2 / 29.2 mV to 300 mV) | 9.4 ps | 28.1 ps | 7.0 ps | charged to the margins |
| Slicer clock to q, worst / energy a decision at ref 50 % (own supply + clock) | 280 ps / 185 + 47 fJ | 403 ps / 163 + 39 fJ | 197 ps / 213 + 55 fJ | |
| Slicer 5 mV at half the supply, ss, 1.14 V, -40 C | | 427 ps, every decision right | | at most 450 ps (own rows) |
| Trained codes 8 mm (segments, Vref, delay, model) | 1, 30, 114 | 2, 31, 30 | 1, 31, 107 | |
| Trained setup / hold, 8 mm (model) | 0.207 / 0.229 UI | 0.274 / 0.274 UI | 0.346 / 0.344 UI | at least 0.15 UI |
| Trained setup / hold, 4 mm (model) | 0.332 / 0.345 UI | 0.258 / 0.246 UI | 0.385 / 0.409 UI | at least 0.15 UI |
| BER estimate, 8 mm, log10 (model) | -82 | -62 | -218 | at most -15 (stretch) |
| Training time (model and logic) | 36.2 us | 68.1 us | 38.2 us | |

The margins are those of the worse slicer at the codes the RTL sequencer trained to, read from a peak-distortion
eye that carries the pulse-history corrections, with every budget term charged. On the timing side: the slicer
aperture, taken from the overdrive that the budget leaves at the eye's edge (about 28 mV at every corner), the
strobe path against 25 mV of stated supply noise, strobe_rx duty error, skew across the slice and one delay step
each side. On the voltage side: the worst of the 36 slicers on the one Vref ladder (half the 99.865 % range of 36
offsets of a stated 7 mV sigma, 23.3 mV a side, no mismatch run yet), one Vref step each side, kickback ripple,
25 mV of supply noise and thermal noise of 2 mV sigma at 7 sigma a side. The BER estimate adds Gaussian noise of
4.1 mV sigma and Gaussian jitter (the strobe path's share of the supply noise, 7.5 ps sigma at tt) to those fixed
terms, and follows the jitter across the whole UI.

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
| mission | 6 | 1,276 random and worst-case controller words after training, each back exactly 4 word clocks later; re-centring granted (pauses of 250 words, nothing moved without a grant) and refused (no probe, the unchecked bit after DRIFT_BUDGET words); the ramp with the grant refused (the bit at 16.4 us, the margin used up at 67.4 us); a step with the grant given (54 words sent between the step and the probe, then retraining) |
| failure codes | 8 | stuck low and high, no strobe, a zero seed, no passing point, runs too narrow (margin), data two words late (alignment), a short watchdog (time-out) |
| DBI | 3 | the encoder alone, and random and worst-case words through the slice's pins with DBI on, at most 4 transitions a bit-time with the DBI pin |

Training takes 4576 word clocks over 8 mm and 4655 over 4 mm on those tables. The bench trains in Verilator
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

`.ci/run` installs what the checks use, checks for ngspice, signoff, Icarus, Verilator 5 and KLayout, runs
`make test`, and prints the wall time, the core count and the CPU minutes of everything it ran, then each bench's
own CPU.

On a clean clone of commit 3eb13a7 with an empty HOME on 8 cores (`git clone . /tmp/ci && cd /tmp/ci &&
HOME=$(mktemp -d) CI=true bash .ci/run`, nothing beside the clone), `.ci/run` took 6050 s of wall time and 457.3
CPU minutes, and make reported no error: 390 pytest tests passed, `signoff/strobe_delay.toml` gave `SIGNOFF PASS`
with its layout fault caught, and `signoff/kobus.toml` gave `SIGNOFF OPEN`, with every row met at every corner
except those listed in `signoff/pending` and its three planted faults caught (`recentre_sign` by `logic_drift`,
`dac_tap_swap` by `vref_monotonic` at every corner, `slicer_tail_width` by `setup_8mm` at ss, 2273 s for the three).
The `spec` part took 3586 s. The lane benches took 113.3, 110.8 and 109.8 CPU minutes at tt, ss and ff; the
blocks benches 1.2, 1.4 and 9.6, since most of their block runs came from the lane bench of the same corner
through `build/runs`; the copies of the slicer fault 24.0, 23.0 and 24.0 and those of the DAC fault 9.4, 8.2 and
9.1. The logic bench took 79 s of wall time, 22 CPU s for its Verilator build and 8 CPU s for its 50 training
runs. The whole check's 457.3 CPU minutes cannot fit CI's 120 minutes on 2 cores, and a lane bench costs nearly
three times the 40 CPU minutes aimed for (`lane_cpu` in `signoff/pending`). The review mend after it (commit 9f51099:
the characterisation record written in one place, an unused deck argument removed, the lane's sampling delay made
a required argument) changes no figure; it was checked with pytest (390 passed) and a `signoff sim` of `blocks` at
tt, not by another whole check, and the lane bench was not rerun on it.
