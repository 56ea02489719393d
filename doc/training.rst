Training sequence
=================

``train_seq`` in ``rtl/`` trains the slice with ``prbs7``, ``regs`` and the gearboxes. This page holds the rules
it follows. The ``logic`` bench runs it in Verilator around the model's error tables, and the ``blocks`` and
``lane`` benches train on their own corner's tables with the same RTL, so every code the transistor lane
uses comes from this sequencer.

Normal operation
----------------

Training starts from Vref at mid-scale with the demux dividers released from reset on a known strobe edge. For
each strength, weakest first, the sequencer checks that the strobe toggles, sweeps the delay coarsely (every
8th code) at mid Vref, searches Vref at the best coarse point, centres the delay finely on the earliest complete
passing run at that Vref and rechecks Vref once. A run that touches either end of the scan is rejected. A
strength with no passing point is marked unusable, and training fails only if no strength qualifies.

Rules
-----

Test pattern
   Every pin sends PRBS7 at its own phase, at least 20 bits from its neighbours' phases, with DBI bypassed while
   training. Neighbours then switch both together and in opposition, as they do in traffic, and the passing run
   is not widened by coupling that always helps. The RTL generator of pin p starts 21 p bits (modulo 127)
   into the sequence, and the ``lane`` bench drives each neighbour and every other pin at its own phase.

Vref settling
   After every Vref write the error counters are blanked for 20 words (160 ns). ``vref_dac`` must settle to
   half an LSB within that time at every corner with 36 slicers kicking back, which the project's own row
   ``vref_settle`` holds.

Width in codes
   The delay step changes by more than two to one across corners, so widths are never judged against a fixed
   count of codes. Codes per UI are taken from the spacing of like edges of two adjacent passing runs, and the
   margin rule (0.15 UI plus a 0.05 UI guard each side) is applied in those units.

Strength
   The hardware sees passing codes only and cannot confirm a 500 mV eye, since the DAC spans 63/151 of VDD. So
   the eye-height part of the strength rule is a minimum-strength register per channel, set from the model's
   worst corner; training picks the weakest strength at or above it whose width meets the margin rule.

Re-centring
   Training stores the offsets from the chosen code to both edges of its passing run. At each re-centring
   interval, with traffic paused, the sequencer probes near both edges at those offsets and moves the code one
   step towards the centre of what passes. Probing one code either side cannot see drift until the margin is
   almost gone.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 60

   * - Address
     - Register
   * - 0
     - CONTROL: start, re-centring enable, PRBS traffic, DBI enable
   * - 1
     - SEED (reset 0x7F)
   * - 2
     - MIN_STRENGTH, the minimum-strength register
   * - 3
     - RECENTRE_INTERVAL in words
   * - 4
     - STATUS, with the failure code in bits 15 to 12
   * - 5 to 7
     - trained strength, Vref code and delay code
   * - 8, 9
     - ends of the passing run in delay codes
   * - 10, 11
     - ends of the passing Vref range
   * - 12
     - codes per UI
   * - 13, 14
     - training cycles in word clocks
   * - 15 to 17
     - window errors, pin 0 transitions, traffic errors
   * - 18, 19
     - retrainings and re-centrings
   * - 20, 21
     - FIFO read position and centre code

Failure codes
-------------

.. list-table::
   :header-rows: 1
   :widths: 10 20 50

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
     - the generator seed is zero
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
     - the watchdog of 262,143 words expires

