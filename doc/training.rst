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
8th code) at mid Vref, searches Vref at the best coarse point, sweeps again at that Vref to find the earliest
complete passing run, centres the delay finely on it and rechecks Vref once. A run that touches either end of
the scan is rejected. A strength with no passing point is marked unusable, and training fails only if no
strength qualifies.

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

Sweep step
   The second sweep starts in steps of 8 codes, and a closed region between eyes narrower than the step can fall
   between two points and merge two runs. So the sweep is run again from code 0 at the same Vref while it finds
   no complete run, with the step halved each time, and again once it finds one whose closed region (from its
   edge to the like edge of the next run) is under two steps wide, now with half that width as the step. The
   delay of two or more adjacent codes changes by less than 1.5 to 1 along the line at every corner, so at that
   step no closed region is missed. On the model's tables of tt, ss and ff the closed regions at mid Vref are 16
   to 21 codes wide at the minimum strengths, and one sweep is enough. With no supply or thermal noise they are
   5 to 8 codes wide (the logic bench's quiet-eye group), and training takes 52 to 89 us instead of about
   35 us. After the Vref recheck each edge is walked from the code just outside it, which failed at the old
   Vref, so a closed region of one code is not stepped over.

Width in codes
   The delay step changes by more than two to one across corners, so widths are never judged against a fixed
   count of codes. Codes per UI are taken from the spacing of like edges of two adjacent passing runs, and the
   margin rule (0.15 UI plus a 0.05 UI guard each side) is applied in those units.

Strength
   The hardware sees passing codes only and cannot confirm a 500 mV eye, since the DAC spans 63/151 of VDD. So
   the eye-height part of the strength rule is a minimum-strength register per channel, set from the model's
   worst corner; training picks the weakest strength at or above it whose width meets the margin rule. The
   error table leaves out the mismatch terms that the budget charges (the pins' launch, the delay line's rise
   against fall, the tree and the slicers), since training's codes do not move with them, so the register also
   carries them: the controller writes the weakest strength whose margins with every term charged meet
   0.15 UI at the worst corner, 3 over 8 mm and 2 over 4 mm.

Re-centring
   Training stores the offsets from the chosen code to both edges of its passing run. Once RECENTRE_INTERVAL
   words have been carried since the last re-centring, and re-centring is enabled, the slice raises
   ``update_request``. Nothing moves until the controller grants it. In the granted pause the slice sends PRBS,
   probes the code at each stored edge, moves the code one step towards the edge that still passes when the
   other fails, checks the new code and then drops the request. Probing one code either side of the centre
   would not see drift until the margin is almost gone, so the probes sit at the edges. A shift of the run
   fails one edge and keeps the other, and probes just inside and outside each edge would only tell how far a
   widened run reaches, which costs no margin, so each edge gets one probe.

   A pause is three measurements (two edges and the new code), each a guard of 8 words once the code has
   arrived, a 16-word window and 3 words to count and sum it, plus the walk of the applied code at one code a
   byte clock from the centre to one edge, across to the other and back. Over 8 mm on the typical-corner tables
   (edges 24 codes either side) that is 81 word clocks of measurement and about 48 of walking, and a pause
   lasted 135 word clocks (1.08 us). The walk is what keeps a code change from cutting a strobe pulse, and the
   guard covers the words still in flight from the slicers to the checkers. The window stays at the 16 words
   that training found the edges with, since a shorter window passes a code with more errors and would show
   the probes a wider run than the one stored.

   At the reset values (RECENTRE_INTERVAL 32,768 words, grants 8 word clocks after each request) the pauses
   take 0.41 % of the word clocks after training over 8 mm in the logic bench, which the project's own row
   ``recentre_share`` holds to at most 1 %. Since a pause moves one code, the interval sets the fastest drift
   that is followed, one delay step every 32,911 word clocks (263 us). At the smallest step of the extracted
   line that is 11.3 ps/ms at tt, 15.4 ps/ms at ss and 8.4 ps/ms at ff. The drift to follow is much slower.
   At the trained 8 mm code at tt, the strobe path up to the slicers' sampling instant moves 0.27 ps per degree
   against the data path, which is 0.55 ps/ms at an assumed die temperature slew of 2 C/ms. The supply would
   have to wander by 0.2 mV/ms to move it as fast (2.7 ps/mV), and fast supply noise is charged in the
   model's timing budget. A controller that expects faster drift writes a shorter interval.

Codes no longer checked
   With mission data on, nothing checks the codes between pauses, so drift can only be found by a probe. The
   slice counts the words carried since the codes were last checked (a passing PRBS traffic window or a
   re-centring), and once that count passes DRIFT_BUDGET it sets the unchecked bit of STATUS. The reset value of
   49,152 words (393 us) must exceed the interval plus the longest wait for a grant, or the bit would rise in
   normal operation. We assume that a controller grants within 8,192 word clocks (65.5 us), which leaves as
   many again to spare. The counter saturates at 65,535 and the compare is strict, so the budget can be at
   most 65,534. At the stated drift of 0.55 ps/ms the codes move about 0.2 ps in 393 us, so at the
   reset values the bit says that grants have stopped coming rather than that the codes have drifted. A
   controller that expects fast drift writes a smaller budget. At 2 ps/us, the logic bench's supply ramp, the
   trained 8 mm run of the typical-corner tables is used up after about 67 us, and with DRIFT_BUDGET at 2,048
   words the bit rises after 16.4 us.

Slip
   A probe whose new code fails, or a PRBS traffic window with errors or too few transitions, is a slip. The
   slice then retrains at once, without asking for another pause: ``trained`` falls and STATUS slip is set
   until the controller starts training again. A retraining lasts as long as training, about 4,200 word clocks
   (34 us) over 8 mm at the typical corner. Words carried between the drift and the probe that finds it can be
   wrong, and the bench prints how many. With a 350 ps step 9 us after training and a pause granted every 512
   words, 62 words were carried between the step and the probe that found it, and 65 words came back wrong in
   the logic bench.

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
     - RECENTRE_INTERVAL, words carried between re-centring requests (reset 32,768)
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
     - DRIFT_BUDGET, words carried unchecked before STATUS bit 4 is set (reset 49,152)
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

