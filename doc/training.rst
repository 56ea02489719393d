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

Once training ends, ``trained`` rises and the slice carries the controller's words (``tx_data`` to ``rx_data``,
with DBI when it is enabled), unless CONTROL keeps PRBS traffic on. A word presented on ``tx_data`` is taken at
the next word clock edge, and ``rx_data`` holds it from exactly 4 word clock edges later, with ``rx_valid``
high. Words are taken while ``trained`` is high, PRBS traffic is off and the slice is not paused for
re-centring. The logic bench
sends at least 1,000 random and worst-case words in each mission case and checks every one of them.

Controller interface
--------------------

.. list-table::
   :header-rows: 1
   :widths: 16 8 50

   * - Port
     - Direction
     - Meaning
   * - ``trained``
     - out
     - training has ended and the codes are in use; low during training and every retraining
   * - ``failed``
     - out
     - training ended in a failure code (STATUS bits 15 to 12)
   * - ``update_request``
     - out
     - the slice asks for a pause to re-centre the strobe delay
   * - ``update_grant``
     - in
     - the controller grants the pause; it holds the grant until ``update_request`` falls and presents no
       words while both are high
   * - ``tx_data``, ``rx_data``
     - in, out
     - 16 bits a pin and word clock, pin p at bits 16p to 16p + 15, bit-time 0 first
   * - ``rx_valid``
     - out
     - ``rx_data`` holds a word taken 4 word clocks earlier

The handshake follows the PHY-initiated update of the DDR PHY Interface (dfi_phyupd_req and dfi_phyupd_ack),
so a controller that already schedules those pauses can schedule these.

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
   Training stores the offsets from the chosen code to both edges of its passing run. Once RECENTRE_INTERVAL
   words have been carried since the last re-centring, and re-centring is enabled, the slice raises
   ``update_request``. Nothing moves until the controller grants it. In the granted pause the slice sends PRBS,
   probes three codes around each stored edge, moves the code one step towards the centre of what passes,
   checks the new code and then drops the request. A pause lasted 250 words (about 2 us) in the logic bench's
   mission case at 8 mm on the typical-corner tables. Probing one code either side would not see drift until
   the margin is almost gone, so the probes sit at the edges.

Codes no longer checked
   With mission data on, nothing checks the codes between pauses, so drift can only be found by a probe. The
   slice counts the words carried since the codes were last checked (a passing PRBS traffic window or a
   re-centring), and once that count passes DRIFT_BUDGET it sets the unchecked bit of STATUS. The reset value of
   2,048 words (16.4 us) keeps the bit ahead of drift. At 2 ps/us, the logic bench's supply ramp, the trained
   8 mm run of the typical-corner tables is used up after about 67 us, and the bit rises after 16.4 us.

Slip
   A probe whose new code fails, or a PRBS traffic window with errors or too few transitions, is a slip. The
   slice then retrains at once, without asking for another pause: ``trained`` falls and STATUS slip is set
   until the controller starts training again. A retraining lasts as long as training, about 4,500 word clocks
   (36 us) over 8 mm at the typical corner. Words carried between the drift and the probe that finds it can be
   wrong, and the bench prints how many. With a 350 ps step 10 us after training and a pause granted every 512
   words, 56 words came back wrong in the logic bench.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 60

   * - Address
     - Register
   * - 0
     - CONTROL: bit 0 start, bit 1 re-centring enable, bit 2 PRBS traffic (reset 1), bit 3 DBI enable
   * - 1
     - SEED (reset 0x7F)
   * - 2
     - MIN_STRENGTH, the minimum-strength register
   * - 3
     - RECENTRE_INTERVAL, words carried between re-centring requests (reset 1,024)
   * - 4
     - STATUS: bit 0 busy, 1 trained, 2 failed, 3 slip, 4 codes unchecked, 5 update requested, 6 paused,
       bits 15 to 12 the failure code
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
   * - 22
     - DRIFT_BUDGET, words carried unchecked before STATUS bit 4 is set (reset 2,048)
   * - 23
     - TIMEOUT, the training watchdog in units of 64 word clocks (reset 4,096, so 262,144 word clocks)
   * - 24
     - words carried since the codes were last checked
   * - 25
     - strengths found unusable (bits 3 to 0) and too narrow (bits 7 to 4)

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
     - training lasts TIMEOUT times 64 word clocks

