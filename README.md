# kobus

kobus is the data slice of an HBM-style memory PHY on the IHP SG13G2 open PDK (1.2 V CMOS, sg13_lv devices). One
slice carries 16 data pins, 2 DBI pins and a forwarded differential strobe at 2 Gb/s per pin over a 4 mm or 8 mm
silicon-interposer trace. The driver is unterminated full-swing CMOS, the receiver is half rate with two StrongARM
slicers per pin, and the strobe is delayed at the receiver by a trained code so that each slicer samples near its eye
centre. Every block of the data path is a hand-written transistor netlist simulated in ngspice with the kit's models.
The logic (``rtl/``, SystemVerilog) trains the slice: the same RTL sequencer, run in Icarus around the model's error
tables, chooses the drive strength, the Vref code and the delay code that the transistor lane then runs with.

What sets the slice apart is its strobe delay line. It never switches a tap in the signal path: each code adds
one identical cap_cmim unit to a fixed chain of equal cap-loaded stages (binary on the first two nodes, whole groups
of units from a thermometer decode on the rest), so every step has the same sign and scale at every corner, and a code
change cannot cut a pulse short.

## Block diagram

```
word 16b/125M -> tx_gearbox (RTL) -> byte 8b/250M -> tx_ser8 (7 x tx_mux2) -> tx_driver (4 segments)
    -> pad_esd_tx -> bump -> 3-trace RLGC channel, 4/8/16 mm -> bump -> pad_esd_rx
    -> rx_slicer even | rx_slicer odd (ref: vref_dac) -> rx_demux4 even | rx_demux4 odd -> rx_gearbox (RTL) -> word

strobe: ck1 -> tx_strobe (replica of the last mux stage) -> tx_driver x 2 -> channel pair -> pad_esd_rx x 2
    -> strobe_rx -> strobe_delay (8-bit code) -> rx_clktree (36 slicer clocks, /2 and /4 per phase, divider reset)

logic: kobus_slice = prbs7 per pin, dbi_ac per byte, tx_gearbox, rx_gearbox with rx_align, train_seq, regs
```

## How the slice is trained

The model (``model/``) superposes the driver's rising and falling edge responses through the channel at each
strength, with the neighbours' crosstalk responses, all from transistor block runs at the corner. From them it
takes the worst-case eye by peak-distortion analysis and, for every strength, Vref code and delay code, the errors
that one pin's PRBS7 checker would count in a training window of 16 words (the error table). The sequencer
``train_seq`` runs in Icarus against that table: a coarse delay sweep, a Vref search, fine centring on the
earliest complete passing run, for each strength from the weakest that the minimum-strength register allows
(``doc/training.rst``). The ``lane`` bench sets that register from its model's worst-case eye at the RX bump, so
the strength it trains to meets the eye rows (500 mV, 0.55 UI).

The transistor lane then runs at the trained codes. Its demux outputs, read at their measured ck4 edges, are
replayed through ``rx_gearbox`` and the RTL aligner in Icarus; bits are compared at the fixed read latency of
4 word clocks, and the latency is counted in word clocks from the edge at which a word enters ``tx_gearbox``.

## Results

Figures come from schematic simulations (no block is drawn yet) and the model, and each names the run that made
it. The lane and blocks figures below come from one `signoff run` of the whole check on a clean clone
(`.ci/run`, 8 cores, see CI below), so every corner ran under the same load.

### Lane (transistors, schematic, trained codes)

Every lane bench runs its own block characterisation, builds the model's error tables, trains both channels with
the RTL sequencer in Icarus, and runs the 8 mm and 4 mm lanes at the codes it found: 352 PRBS7 bits sent per
lane, with both neighbours and the strobe pair's neighbour sending PRBS7 at their own phases. Bits are compared at
the trained word alignment and the fixed read latency, through `rx_gearbox` (sent words 4 to 20, 272 bits).

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| PRBS7 errors / bits compared, 8 mm | 0 / 272 | 0 / 272 | 0 / 272 | error-free, at least 254 bits |
| PRBS7 errors / bits compared, 4 mm | 0 / 272 | 0 / 272 | 0 / 272 | error-free, at least 254 bits |
| Trained codes 8 mm (segments, Vref, delay) | 1, 31, 52 | 2, 31, 74 | 1, 31, 131 | |
| Trained codes 4 mm | 1, 31, 54 | 1, 31, 74 | 1, 31, 132 | |
| Eye at the RX bump, 8 mm | 814 mV, 0.67 UI | 921 mV, 0.81 UI | 1140 mV, 0.91 UI | 500 mV and 0.55 UI at ss |
| Eye at the RX bump, 4 mm | 1141 mV, 0.90 UI | 808 mV, 0.77 UI | 1252 mV, 0.91 UI | |
| Latency, both channels | 4 word clocks | 4 | 4 | at most 4, equal at every corner |
| FIFO write-to-read slack, 8 / 4 mm | 4.48 / 4.58 ns | 4.32 / 4.31 ns | 4.91 / 5.01 ns | positive |
| Lane's own setup / hold, 8 mm | 0.40 / 0.23 UI | 0.36 / 0.39 UI | 0.04 / 0.85 UI | (transistor figure beside the model's margins) |
| Lane's own setup / hold, 4 mm | 0.45 / 0.41 UI | 0.36 / 0.34 UI | 0.02 / 0.93 UI | |
| Energy per bit, 8 mm | 1.36 pJ | 1.31 pJ | 1.63 pJ | at most 8 pJ at tt (stretch 5 pJ) |
| Model against lane, eye height / width, 8 mm | 16.0 / 28.4 % | 5.8 / 17.3 % | 4.0 / 4.4 % | within 20 % |

No rate is claimed from these runs: 272 bits prove only that the lane carries data at the corner. The 8 mm energy
at tt splits into 0.16 pJ for the serialiser, 0.58 pJ for the driver and its wire (one segment), 0.26 pJ for the
two slicers, 0.02 pJ for the two demuxes and 0.35 pJ for one eighteenth of the strobe path.

Two figures are not met. The model's eye width is 28.4 % off the lane's at tt, where one segment leaves a slow
edge. At ff the trained codes sample 0.04 UI (8 mm) and 0.02 UI (4 mm) after the previous data crossing by the
lane's own waveforms, although no bit was wrong, so the model's composed sampling phase is off at ff. Both stand
in `signoff/pending`.

### Blocks and the model (transistors, schematic, and the model)

Run: the `blocks` bench of the same `signoff run` at tt and ss. Its ff run did not finish within the bench's
40-minute limit under that run's load; the limit is now 90 minutes. Run alone afterwards (`signoff sim ... blocks
--corner ff`), it met the delay and Vref rows (1033 ps of range, steps of 3.5 to 5.0 ps, Vref 29.14 to 70.86 %)
but stopped in the model's composition check, which is now a note; the ff margins have not been printed by a
finished run yet.

| Figure | tt | ss | Specification |
|---|---|---|---|
| Channel loss at 1 GHz, 4 mm / 8 mm (channel model) | 1.33 / 2.65 dB | | 1.2 to 1.6 / 2.5 to 3.1 dB at tt |
| Strobe delay range | 1501 ps | 2170 ps | at least 600 ps |
| Largest / smallest delay step | 6.7 / 5.2 ps | 12.4 / 7.1 ps | at most 20 ps, monotonic |
| Lowest / highest Vref | 29.14 / 70.86 % | 29.14 / 70.86 % | at most 30 / at least 70 % |
| Largest Vref step | 7.95 mV | 7.55 mV | at most 10 mV, monotonic |
| Vref settling after a full-scale step | 95 ns | 119 ns | at most 160 ns (own row) |
| strobe_rx duty error / delay | 1.8 / 151 ps | 1.7 / 196 ps | aim 10 ps |
| Strobe path against supply, at the trained code | 3.27 ps/mV | 5.27 ps/mV | |
| Trained setup / hold, 8 mm (model) | 0.251 / 0.260 UI | 0.224 / 0.249 UI | at least 0.15 UI |
| Trained setup / hold, 4 mm (model) | 0.317 / 0.323 UI | 0.226 / 0.244 UI | at least 0.15 UI |
| BER estimate, 8 mm, log10 (model) | -755 | -735 | at most -15 (stretch) |
| Training time (model and logic) | 32.4 us | 57.5 us | |

The margins are those of the worse slicer at the codes the RTL sequencer trained to, with every budget term
charged: slicer aperture (15.6 ps at tt from the aperture deck), the strobe path against 25 mV of stated supply
noise (82 ps at tt, 132 ps at ss), strobe_rx duty error, skew across the slice, one delay step each side, and on
the voltage side an assumed slicer offset sigma of 7 mV (no mismatch run yet), one Vref step each side, kickback
ripple, 25 mV of supply noise and 14 mV of thermal noise. The BER estimate assumes Gaussian noise of 4.1 mV sigma
and Gaussian jitter of 11.7 ps sigma at tt on top of those fixed terms, so it says only that the budget's noise
cannot close the eye.

Plots: `doc/plots/channel_loss.png` (channel model), `doc/plots/delay_line.png` (delay line at tt, 48 codes,
schematic), `doc/plots/driver_steps.png` (driver step responses, schematic), `doc/plots/margin_scan.png` (errors
against delay code and the passing region of Vref against delay code over 8 mm at tt, model, from
`tests/cases/model_tt.json`) and `doc/plots/training_trace.png` (codes and window errors against word clocks
while the RTL trains on the same table).

### Logic

Run: the `logic` bench of the same `signoff run`. `kobus_slice` passes Verilator's lint with -Wall, no output is
unknown after reset in Icarus, and all 36 cases of the self-checking bench pass on the model's typical-corner
tables (training at 4 and 8 mm, the insertion delay stepped through one UI, four divider phases, stuck pins, no
strobe, a zero seed, a calibration that cannot succeed, supply drift as a ramp and as a step, the DAC's settling,
neighbours together and opposed, the minimum-strength register, passing runs near either end of the delay range,
and DBI). Training takes 3859 word clocks on those tables. The planted fault `recentre_sign` (re-centring that
steps the wrong way) fails the logic bench, proved on a copy of the project.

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
kit under `$PDK_ROOT/ihp-sg13g2`, Icarus Verilog 13 and Verilator 5 (lint), and Python 3 with numpy, scipy,
scikit-rf, matplotlib and pytest (`requirements.txt`, installed by `make install`, which every bench target runs).

## Use

From a fresh clone:

| Command | What it does |
|---|---|
| `make lane` | block runs, the model, training in Icarus and the whole transistor lane at the typical corner, through `signoff sim` (`CORNER=ss` or `ff` for another) |
| `make blocks` | every block's characterisation, the model, training and the margins at the typical corner |
| `make logic` | the logic bench: 36 cases of `kobus_slice` around the model's typical-corner tables, the reset test and DBI |
| `make lint` | Verilator's lint of the RTL with -Wall |
| `make test` | pytest, then `signoff run signoff/kobus.toml` whole, after printing the pending list (CI runs this) |
| `make crossed-corners` | each block's short characterisation at four crossings of supply, temperature and passives (outside CI) |
| `make delay-sweep` | all 256 delay codes at one corner (outside CI) |
| `make channel` | regenerates the channel ladders from `channel/generate.py` |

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
| `kobus/` | bench and measurement code: deck writers, PRBS, bit comparison, eye, energy, channel model, Icarus runs |
| `benches/` | the command benches `blocks`, `lane` and `logic`, the lane testbench `lane.sp` and the logic testbenches |
| `tests/` | pytest tests of every measurement; inputs the project wrote are in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design notes, training rules, plots |
| `signoff/` | the configuration, the locked limits and the pending list |

## CI

`.ci/run` installs what the checks use, checks for ngspice, signoff, Icarus and Verilator, runs `make test`, and
prints the wall time, the core count and the CPU minutes of everything it ran, then each bench's own CPU.

On a clean clone with an empty HOME (8 cores), the run took 3663 s of wall time and 387.7 CPU minutes: 268 pytest
tests passed, and the `signoff run` spent 91.4, 86.9 and 95.9 CPU minutes on the lane benches at tt, ss and ff,
33.3 and 32.7 on the blocks benches at tt and ss; the logic bench took 766 s of wall time and its planted fault
322 s. That run
ended in `SIGNOFF FAIL` for two reasons, both mended in the configuration and the pending list afterwards and not
rerun as a whole: the blocks bench at ff passed its 40-minute limit under the run's load (now 90 minutes), and
the model's eye width missed the 20 % row at tt (now listed). On 2 cores the same 388 CPU minutes cannot fit
CI's 120 minutes; the lane benches are the bulk (`lane_cpu` in `signoff/pending`).

