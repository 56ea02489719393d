kobus data slice
================

kobus is the data slice of an HBM-style memory PHY in IHP SG13G2 1.2 V CMOS (sg13_lv devices). One slice carries
16 data pins and 2 DBI pins at 2 Gb/s per pin, with a forwarded differential strobe, over a silicon-interposer
trace of 4 mm or 8 mm. The same design serves both lengths, and training picks the drive strength, the Vref code
and the strobe delay for the trace that the slice sits on. A 16 mm trace is a stretch that the same slice is run
over at a stronger trained strength, and its figures are given on their own.

Each pin sends through an 8:1 serialiser of latch muxes, whose last stage runs at half rate, into a four-segment
unterminated push-pull driver. At the far end the pin's two StrongARM slicers fire on the rising and falling
edges of the delayed strobe, against one Vref for the whole slice, and each feeds its own 1:4 demux. The logic
turns the demux groups back into 16-bit words, so a word written on ``tx_data`` comes out of ``rx_data`` exactly
4 word clocks (32 ns) later, at every corner and on both lengths. After training the slice carries the
controller's words with AC bus inversion per byte, and it follows slow drift by moving the strobe delay one code
at a time in pauses that the controller grants.

The slice has a transmit half and a receive half. The benches connect the transmit half to the receive half
over the trace, and the logic sees both ends, as in a loopback test.

Block diagram
-------------

::

    controller            kobus_slice (RTL, 125 MHz word clock)                analog side, per pin
    tx_data 16b/pin --> dbi_ac --> tx_gearbox --> byte 8b/250 MHz --> tx_ser8 (7 x tx_mux2) --> tx_driver (4 seg)
                                                                          --> pad_esd_tx --> bump --> trace
    trace --> bump --> pad_esd_rx --> rx_slicer even | rx_slicer odd (ref: vref_dac, one a slice)
          --> rx_demux4 even | rx_demux4 odd --> rx_gearbox --> dbi_ac --> rx_data 16b/pin, rx_valid

    strobe: ck1 --> tx_strobe --> tx_driver x 2 --> pair of traces --> pad_esd_rx x 2 --> strobe_rx
          --> strobe_delay (8-bit code, 17 taps, 16 legs) --> rx_clktree (36 slicer clocks, /2 and /4 a phase)

    train_seq, prbs7 per pin, regs and delay_select set the strength, the Vref code and the delay code.

Pins
----

Bumps and supply
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Bumps
     - Count
     - Behind the bump
   * - Data and DBI, transmit
     - 18
     - ``tx_driver`` through ``pad_esd_tx`` (kit diodes, 50 fF in all)
   * - Strobe pair, transmit
     - 2
     - ``tx_strobe``, a replica of the serialiser's last stage, into two ``tx_driver`` of the data's strength
   * - Data and DBI, receive
     - 18
     - ``pad_esd_rx`` (kit diodes and a series rppd) into the even and odd ``rx_slicer``
   * - Strobe pair, receive
     - 2
     - ``pad_esd_rx`` into ``strobe_rx``
   * - VDD, VSS
     -
     - one 1.2 V supply; the benches split it by function only to measure energy

The transmit clocks ck1 (1 GHz), ck2 (500 MHz) and ck4 (250 MHz), each with its complement, come from outside
the slice into every ``tx_ser8`` and into ``tx_strobe``. ck4 runs at the byte clock's rate, and ck2 and ck4 lag
the clock they are divided from by 50 ps in every bench.

Controller interface
~~~~~~~~~~~~~~~~~~~~

The ports are synchronous to ``word_clk`` and are timed with a quarter of the word clock period outside the
slice.

.. list-table::
   :header-rows: 1
   :widths: 26 8 66

   * - Port
     - Dir
     - Meaning
   * - ``word_clk``, ``byte_clk``
     - in
     - 125 MHz and 250 MHz, from one source with coinciding rising edges
   * - ``rst``
     - in
     - synchronous reset, active high; the byte clock's registers leave reset one word clock later
   * - ``reg_address[4:0]``, ``reg_write_data[15:0]``, ``reg_write``
     - in
     - register write, taken at the word clock edge
   * - ``reg_read_data[15:0]``
     - out
     - the register at ``reg_address``, read without a clock
   * - ``trained``
     - out
     - training has ended and the codes are in use; low during training and every retraining
   * - ``failed``
     - out
     - training ended in a failure code (STATUS bits 15 to 12)
   * - ``window_done``
     - out
     - one word clock at the end of each measuring window
   * - ``update_request``
     - out
     - the slice asks for a pause to re-centre the strobe delay
   * - ``update_grant``
     - in
     - the controller grants the pause and holds the grant until ``update_request`` falls
   * - ``tx_data[255:0]``
     - in
     - 16 bits a pin, pin p at bits 16p to 16p + 15, bit-time 0 first
   * - ``rx_data[255:0]``, ``rx_valid``
     - out
     - the word taken from ``tx_data`` 4 word clocks earlier, marked by ``rx_valid``

Between the logic and the analog side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 8 62

   * - Port of ``kobus_slice``
     - Dir
     - Meaning
   * - ``tx_bytes[143:0]``
     - out
     - each pin's byte at 250 MHz into its ``tx_ser8``, bit j of pin p (sent j-th) at 18j + p
   * - ``drive_enable[3:0]``
     - out
     - the driver segments, thermometer coded from the first, shared by data and strobe
   * - ``vref_code[5:0]``
     - out
     - ``vref_dac``'s code
   * - ``delay_even[8:0]``, ``delay_odd[7:0]``, ``delay_legs[15:0]``
     - out
     - the 33 control lines of ``strobe_delay``, stepped one code a byte clock by ``delay_select``
   * - ``delay_code[7:0]``
     - out
     - the code those lines hold
   * - ``divider_reset``
     - out
     - ``rx_clktree``'s divider reset, released on a known strobe edge
   * - ``even_clk``, ``odd_clk``
     - in
     - the even and odd demuxes' ck4 (250 MHz) from ``rx_clktree``; the rings write on its falling edge
   * - ``even_groups[71:0]``, ``odd_groups[71:0]``
     - in
     - the demux outputs, launched on the rising edge of their ck4, bit j of pin p's group at 18j + p
   * - ``strobe_active``
     - in
     - high while the received strobe toggles

The serialiser and the delay line's controls are timed with a quarter of the byte clock period outside the
slice. The demux groups change 0.10 to 0.27 ns after the rising edge of their own ck4 at the port, and the
rings of ``rx_gearbox`` take them on its falling edge, which leaves about half a ck4 period for the logic's
clock tree either way. The rings are a FIFO between each ck4 and the word clock, and ``divider_reset`` must
reach every ring register within 2 ns.

Registers
---------

Writes and reads go through ``reg_address``. Addresses not listed read 0.

.. list-table::
   :header-rows: 1
   :widths: 9 20 8 10 53

   * - Address
     - Register
     - Access
     - Reset
     - Contents
   * - 0
     - CONTROL
     - read, write
     - 0x4
     - bit 0 start (reads 0), bit 1 re-centring enable, bit 2 PRBS traffic, bit 3 DBI enable; a write sets
       bits 3 to 1 together
   * - 1
     - SEED
     - read, write
     - 0x7F
     - the PRBS7 seed, which must not be 0
   * - 2
     - MIN_STRENGTH
     - read, write
     - 1
     - the weakest drive strength training may choose, 1 to 4 segments
   * - 3
     - RECENTRE_INTERVAL
     - read, write
     - 32,768
     - words carried between re-centring requests
   * - 4
     - STATUS
     - read
     -
     - bit 0 busy, 1 trained, 2 failed, 3 slip, 4 codes unchecked, 5 update requested, 6 paused, bits 15 to 12
       the failure code
   * - 5, 6, 7
     -
     - read
     -
     - trained strength, Vref code and delay code
   * - 8, 9
     -
     - read
     -
     - first and last delay code of the passing run
   * - 10, 11
     -
     - read
     -
     - first and last Vref code of the passing range
   * - 12
     -
     - read
     -
     - delay codes per UI, as training measured them
   * - 13, 14
     -
     - read
     -
     - training time in word clocks, low and high halves
   * - 15, 16, 17
     -
     - read
     -
     - errors of the last window over all pins, pin 0's transitions in it, traffic errors
   * - 18, 19
     -
     - read
     -
     - retrainings and re-centrings
   * - 20, 21
     -
     - read
     -
     - FIFO read position and centre code
   * - 22
     - DRIFT_BUDGET
     - read, write
     - 49,152
     - words carried unchecked before STATUS bit 4 is set, at most 65,534
   * - 23
     - TIMEOUT
     - read, write
     - 4,096
     - the training watchdog in units of 64 word clocks
   * - 24
     -
     - read
     -
     - words carried since the codes were last checked, saturating at 65,535
   * - 25
     -
     - read
     -
     - strengths found unusable (bits 3 to 0) and too narrow (bits 7 to 4)

Controller handshake
--------------------

A controller brings the slice up in four steps:

1. Run the word and byte clocks and the transmit clocks, and so the strobe, and hold ``rst`` for a few word
   clocks.
2. Write MIN_STRENGTH for the channel's length: 3 over 8 mm and 2 over 4 mm. These are the weakest strengths
   whose setup and hold, with every budget term charged (mismatch of the pins' launch, the delay line, the clock
   tree and the slicers included), meet 0.15 UI at every corner; ss sets both (model on the ``blocks`` runs,
   design notes, "Every mismatch charged"), and ``blocks`` prints the strength its own corner needs. Over
   16 mm, the weakest strength whose eye meets the eye rows at the slow corner; one segment does not carry the
   strobe to ``strobe_rx``'s output at ss, so MIN_STRENGTH must be at least 2 there. Per-bit deskew, the next
   block, will lower the 8 mm and 4 mm values.
3. Write CONTROL. For example 0xB starts training with re-centring and bus inversion on and PRBS traffic off.
4. Wait for ``trained``, or for ``failed`` and the failure code in STATUS.

While ``trained`` is high, PRBS traffic is off and no pause is granted, the slice takes the word on ``tx_data``
at every word clock edge and returns it on ``rx_data`` 4 edges later with ``rx_valid`` high. With PRBS traffic
on, the slice keeps sending PRBS7 after training and judges every window, which finds a slip without a pause.

Once RECENTRE_INTERVAL words have been carried with re-centring enabled, ``update_request`` rises. The
controller finishes what it is sending, raises ``update_grant`` and holds it until ``update_request`` falls,
presenting no words while both are high. Nothing moves before the grant. We assume a grant within 8,192 word
clocks. The handshake follows the PHY-initiated update of the DDR PHY Interface (dfi_phyupd_req and
dfi_phyupd_ack), so a controller that already schedules those pauses can schedule these.

If grants stop coming, nothing checks the codes between pauses. The slice counts the words carried since the
codes were last checked and sets STATUS bit 4 once the count passes DRIFT_BUDGET. At the reset values the bit
means that grants have stopped rather than that the codes have drifted.

Training
--------

For each strength from MIN_STRENGTH up, the sequencer checks that the strobe toggles, sweeps the delay in
steps of 8 codes at mid Vref, searches Vref at the best coarse point, centres the delay on the earliest complete
passing run at that Vref, sweeping again in finer steps where the closed region between eyes is narrow, and
rechecks Vref once. Every pin sends PRBS7 at its own phase while the neighbours
switch both together and in opposition, and the error counters of all 18 pins judge each window. The weakest
strength whose run keeps 0.15 UI plus a 0.05 UI guard on each side is written, the dividers are reset on a
known strobe edge and the words are aligned for the fixed latency. Every loop is bounded, and the watchdog
(TIMEOUT) ends a training that runs too long (Training sequence, Rules).

.. list-table::
   :header-rows: 1
   :widths: 8 22 70

   * - Code
     - Name
     - Raised when
   * - 1
     - no_strobe
     - the strobe activity check sees no strobe before a loop
   * - 2, 3
     - stuck_low, stuck_high
     - a window holds too few transitions, with every bit low or high
   * - 4
     - zero_seed
     - the seed is zero
   * - 5
     - no_passing_point
     - no strength at or above MIN_STRENGTH has a passing point
   * - 6
     - margin
     - no usable strength meets 0.15 UI plus the 0.05 UI guard each side
   * - 7
     - alignment
     - no FIFO read position gives the fixed latency of 4 word clocks
   * - 8
     - time_out
     - training lasts TIMEOUT times 64 word clocks

The training time below is that of the longer of the two channels, when the RTL trains on each corner's model.
The logic bench runs the same RTL on the typical-corner case, with its disturbances.

.. include:: datasheet_figures.rst
   :start-after: .. section: training
   :end-before: .. section: delay

Re-centring
-----------

Training stores the offsets from the chosen code to both edges of its passing run. In a granted pause the slice
sends PRBS7, probes the code at each stored edge, moves the delay one code towards the edge that still passes
when the other fails, checks the new code and drops the request. The pause and its share of the word clocks at
the reset values are in the logic bench's table above.

Since a pause moves at most one code, the interval sets the fastest drift that is followed. At the reset values,
with each grant 8 word clocks after its request, that is one delay step every 32,911 word clocks (263 us). At the
smallest steps of the extracted line over all 256 codes (``make delay-sweep``) it comes to 11.3 ps/ms at tt, 15.4
ps/ms at ss and 8.4 ps/ms at ff (Training sequence, Re-centring). The drift to follow is much slower. At the
trained 8 mm code at tt the strobe path up to the slicers' sampling instant moves 0.27 ps per degree against the
data path (``make strobe-drift``, extracted line, tt only), which is 0.55 ps/ms at an assumed die temperature slew
of 2 C/ms. Fast supply noise is charged in the model's timing budget instead. A controller that expects faster
drift writes a shorter interval.

Retraining after a slip
-----------------------

A probe whose new code fails is a slip, and so is a PRBS traffic window with errors or too few transitions.
The slice then retrains at once without asking for another pause. ``trained`` falls, STATUS bit 3 stays set
until the controller next writes the start bit, and ``trained`` rises again after about as long as the first
training. Words carried between the drift and the probe that finds it can be wrong, so a controller that sees
``trained`` fall should treat the words since the last pause as suspect. In the logic bench's case
``mission_step_granted_4mm`` the strobe path steps by 350 ps with a pause granted every 512 words, and the
table under Training gives the words carried until the probe, the words that came back wrong and the errors
after retraining.

Results
-------

.. include:: datasheet_figures.rst
   :start-after: .. section: intro
   :end-before: .. section: corners

Limits marked "own row" are the project's own, held by the same check as the specification's. The lane benches
compare a few hundred bits a lane at each corner (the tables give the count), which shows that the lane carries
data there and proves no error rate.
Rates are the model's estimates, with the noise and jitter that each table gives.

.. include:: datasheet_figures.rst
   :start-after: .. section: lanes
   :end-before: .. section: clocks

.. include:: datasheet_figures.rst
   :start-after: .. section: plots
   :end-before: .. section: training

Strobe delay line
-----------------

The line has 17 buffer taps, T0 to T16, two cap-loaded stages apart. An even mux picks T0, T2, ..., T16 and an
odd mux T1, ..., T15, and 16 identical legs interpolate between the two, so code 16k + f puts f legs on tap k + 1
and the rest on tap k. One code step moves one leg to the later tap, which can only delay the edge, so every
step has the same sign at every corner and under mismatch. Each mux changes only while no leg, or one leg,
uses it, and the logic steps the applied code one code a byte clock, so a code change cannot cut or swallow a
strobe pulse. With the strobe running at ss and ff, code steps across tap changes left the narrowest pulse at
456 ps against 500 ps (``make code-step``, extracted, outside the check).

This departs from the specification's description of buffer taps with switched cap_cmim loads. The cap_cmim on
each stage and on the mixing node are fixed, and no load is switched on the signal path. We changed it for two
reasons. The first line, a fixed chain of 34 loaded stages, put 1.15 to 1.97 ns of delay on the strobe that the
data does not share, which left the trained margins at ss under 0.20 UI once supply noise was charged against
it (design review, "Strobe delay line before drawing"). And a load switched while the strobe runs makes a runt
pulse in 15 to 30 % of changes, while the cap_cmim corner moves the step where coarse taps meet fine loads
(design review, R9 and R10).

The line is drawn by ``layout/strobe_delay.py``, passes the kit's DRC and LVS, and every bench simulates its
extracted netlist (capacitance only). Its own check runs the line alone at its ends and three tap changes, and
the ``blocks`` bench runs it between ``strobe_rx`` and the clock tree at 36 codes.

.. include:: datasheet_figures.rst
   :start-after: .. section: delay
   :end-before: .. section: vref

Vref DAC
--------

``vref_dac`` is a ladder of 151 equal rppd units tapped from unit 44 to unit 107, so its 64 codes span 29.1 to
70.9 % of VDD. A two-level transmission-gate tree selects the tap, and 40 pF of cap_cmim holds the output
against the kickback of the slice's 36 slicers. Training blanks the error counters for 20 words after every Vref
write, which the settling row covers.

.. include:: datasheet_figures.rst
   :start-after: .. section: vref
   :end-before: .. section: mismatch

Mismatch and slicer offset
--------------------------

Four short benches run at tt under the kit's mismatch models, one fixed seed a sample. The slicer's offset is
reported before trim. There is no trim, and the Vref search absorbs the common part of the 36 offsets. The
model's budget charges the spread of the offsets across the ladder, and each sigma that matching sets in its
timing terms, at a stated sigma that an own row holds to the bench's figure.

.. include:: datasheet_figures.rst
   :start-after: .. section: mismatch
   :end-before: .. section: flow

Logic
-----

``kobus_slice`` goes through the stock OpenROAD flow for ihp-sg13g2, repaired at the kit's slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty corners and timed again on the routed layout's OpenRCX parasitics with a 5 %
early and late derate. The slow corner takes the extracted capacitance times 1.12 (max RC) and the fast corner
times 0.88 (min RC), as sign-off does for the kit's nominal extraction rules. ``word_clk`` (8 ns) and
``byte_clk`` (4 ns) are timed with each other. ``even_clk`` and ``odd_clk`` (4 ns, odd half a strobe period
later) are timed with neither, and their crossings into the word clock are bounded by a maximum delay of one
ck4 period. The demux groups' slack covers the paths from the ``even_groups`` and ``odd_groups`` inputs alone.
The electrical counts take antenna diodes off a net's fanout, and route violations are counted when detailed
routing ends, before the fill cells go in.

.. include:: datasheet_figures.rst
   :start-after: .. section: flow
   :end-before: .. section: end

.. figure:: plots/logic_placement.png

   The placed cells of ``kobus_slice`` (39,951 cells) from a flow run of the logic of commit b3b13a3,
   ``bash flow/run.sh`` (``flow/plot.py``).

What the figures assume
-----------------------

Every bench feeds the transmit side from PWL sources with 40 ps edges behind kit buffers (``sg13g2_buf_4`` for
the clocks), each clock at 50 % duty at its source. The last mux stage runs at half rate, so the high and low
times of ck1 at that stage set the widths of alternate bits. The kit buffer and the serialiser's own clock
buffers leave a duty error there, which the lane shows as unequal even and odd eyes:

.. include:: datasheet_figures.rst
   :start-after: .. section: clocks
   :end-before: .. section: plots

The margins cover that difference. A duty error of a real ck1 is not in them, and it comes straight off the
narrower bit. The neighbour traces send PRBS7 at their own phases through 60 Ohm with 120 ps edges.

ngspice's devices make no noise in a transient run, and the benches' supplies are quiet. The model's budget
charges 25 mV peak to peak of supply noise, with the strobe path's sensitivity to supply at the trained code,
and 2 mV sigma of thermal noise at 7 sigma a side. The supply is 1.2 V ±5 % and the temperature range -40 to
110 C, and the check runs the three corners below. The crossings of supply, temperature and passives
(for example ss transistors at 1.14 V and -40 C) were run once for each block by hand (``make crossed-corners``,
design review, "Crossed corners") and are not part of the check.

.. include:: datasheet_figures.rst
   :start-after: .. section: corners
   :end-before: .. section: lanes

Not met and not claimed
-----------------------

These are open:

- The 16 mm lane is a stretch row. Its table above gives what each corner's lane carried, a single run of
  one PRBS7 period and the start-up, which shows that the slice carries data over 16 mm and proves no error
  rate.
- The plan's aim for ``strobe_rx``'s duty error (10 ps) is missed under mismatch: 3 sigma of the ``clock_mc``
  figure with the typical run's error gave 10.1 ps in the whole check of commit ebd3f3a. The budget charges
  both, and the margin rows decide (``strobe_rx_duty`` in ``signoff/pending``).
- The plan's aim of 10 ps between the delay line's rising and falling delays is missed on the extracted line
  (the delay table above gives the largest difference at each corner). The budget charges it (design review,
  R-T2).
- The project's own aims for the cost of its check (the lane bench's CPU, the flow's CPU and the check's wall
  time) are missed. They concern simulation, not the slice (``lane_cpu``, ``flow_cpu`` and ``check_time`` in
  ``signoff/pending``).

These are not built and not claimed:

- A bit error rate. Every rate above is the model's estimate.
- A strobe activity detector. ``strobe_active`` is an input, driven by the logic bench.
- The transmit clocks and their distribution, a PLL, per-bit deskew and an offset trim.
- A sideband that reports the far end's errors. Training sees both ends, as in a loopback test.
- Layout of any block but the strobe delay line. The other blocks are schematics with estimated wire loads, and
  the logic is placed and routed on its own, without the flow's LVS or the kit's DRC.
- An ESD event. The pad cells are the kit's diodes, simulated only as loads.
- Compliance with any standard. The channels are our own RLGC models of the stated trace.
- A read latency of 3 word clocks, which would leave about 1 ns.
