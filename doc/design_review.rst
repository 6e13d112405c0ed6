Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
specification and the plan. A second reading of the plan added case 10. Each row gives the failing case, its
severity, the fix and the bench or figure that covers it. Figures named below are printed by the benches in
``benches/`` and judged by ``signoff`` where a locked row names them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Only 100/110 of the detector charge reaches Cf. With Cf at 1 pF the gain is 0.909 mV/fC at tt and
       0.81 mV/fC at the high cap corner, below 0.85.
     - serious
     - Cf is drawn at 0.93 pF. The gain is 0.988 mV/fC at tt and 0.878 to 1.122 mV/fC over the corners.
     - pulse ``gain_mv_fc`` at 0.06, 0.2 and 0.6 pC (rows gain_tt, gain, gain_mismatch)
   * - 2
     - Gain is read at the peak, so a loop at 50 degrees overshoots about 17 % and code 1 reads high against
       the slewing code 15.
     - serious
     - The enabled loop has over 90 degrees of margin and no measurable overshoot. The first stage slews at
       over 100 V/us.
     - loop ``overshoot_pct`` beside ``pm_csa_on_deg``; pulse gain at 0.06 against 0.6 pC; testmode codes 1
       and 2
   * - 3
     - A falling INJ edge lifts OUT by the step of the rising edge, and a single inverter a bit gives steps of
       the wrong sign.
     - serious
     - Two inverters a bit, so a rising INJ pushes charge of the detector's sign. Rf's n-well is at VDD.
     - testmode ``out_lowest_v``, ``out_highest_v`` and ``code1_step_mv`` (negative when OUT falls)
   * - 4
     - Holding FAR at VSS when the bootstrap is off puts 9.1 pC into IN at each change of BUF_EN.
     - serious
     - With BUF_EN low the buffer's tail moves to a second pair on VCM, so FAR stays at VCM and no switch is
       placed in the signal input.
     - toggle bench: ``in_lowest_v``, ``in_highest_v``, ``far_step_*_mv``, ``settle_*_us`` and
       ``gain_after_*_mv_fc``
   * - 5
     - The buffer was budgeted for 250 MHz into 9.1 pF. The detector path from FAR back to IN acts as a
       feed-forward capacitance, so only FAR's stray capacitance sets 1 - Ab.
     - serious
     - The buffer is sized for gm and noise, and FAR's stray capacitance is kept small.
     - loop ``one_minus_ab_pct`` at the csa crossover and ``one_minus_ab_10mhz_pct``; noise ``enc_e``
   * - 6
     - A GBW of 40 MHz gives a rise near 22 ns at tt and up to 28 ns at ss_hot.
     - moderate
     - The first stage runs at 150 uA with a 1.4 pF Miller capacitor and a nulling resistor.
     - pulse ``rise_ns`` at ss_hot (row rise); loop ``crossover_csa_on_mhz``
   * - 7
     - Rf can not stay linear over a 0.6 V step, because its gate would have to go below VSS.
     - moderate
     - Rf is specified at small signal and its gate comes from a replica in the bias block. Large steps return
       at Rf's current limit.
     - startup ``ready_ms``; toggle ``settle_*_us``; rfreturn ``return_0p6_us`` (row rf_return)
   * - 8
     - TEST_EN cleared INJ asynchronously, so a short low pulse cleared a code without a restart.
     - moderate
     - Both edges of TEST_EN pass the two-flop synchroniser, and INJ moves only on clock edges.
     - testmode ``done_us`` (row testmode_done); the logic bench's cases with TEST_EN low for 0.3, 1.0 and
       2.5 cycles at several phases (row logic_bench)
   * - 9
     - The block diagram wired the detector between F and FAR and left IN unconnected.
     - moderate
     - Every bench wires the current source and 10 pF from F to IN, 10 MOhm from F to VDET and 100 pF from F
       to FAR.
     - pulse ``gain_mv_fc`` at tt (row gain_tt)
   * - 10
     - With BUF_EN low the buffer is still a live unity-gain amplifier, but its loop was judged only with
       BUF_EN high. Disabled, its input sits on VCM and its loop crosses near 400 MHz.
     - moderate
     - The loop bench breaks the buffer loop in both modes and prints ``pm_buffer_deg`` for each, so the
       row holds both.
     - loop ``pm_buffer_deg`` (twice), ``pm_buffer_on_deg``, ``pm_buffer_off_deg``

Review of the first cut
-----------------------

The landed first cut was run at every corner and its waveforms read, and the plan for layout, model, sequencer
bench and flow was read against it by a reviewer who had no part in it. Cases 11 to 17 were fixed before the core
was drawn, and cases 18 to 21 with the model, the sequencer's bench and the planted faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The injection unit of 3.02 um square is 20.2 fF at tt, so code 15 injected about 0.546 pC against
       0.59 pC, while the schematic called it 22 fF.
     - serious
     - The unit is 3.17 um square, 22.0 fF at tt by the kit's area model with its edge bias.
     - inject ``q_code15_pc`` (row inject_charge, 0.59 pC within 3 % at tt) and ``bit_weight_error_pct``
   * - 12
     - Rf returns a full-scale step at its current limit of a few nA, so the channel's rate is set there, and
       no bench measured it.
     - moderate
     - The return after 0.06 and 0.6 pC and the largest mean detector current are measured at every corner
       and stated in the datasheet.
     - rfreturn ``return_0p06_us``, ``return_0p6_us``, ``leak_limit_na`` and ``rate_limit_khz``
   * - 13
     - The schematic's gain margins were 3.2 % (ss_hot) and 2.4 % (ff_cold), and every femtofarad that the
       drawn amplifier and feedback add between IN and OUT lowers the ss figure.
     - serious
     - Cf is one plate, drawn so that the extracted IN to OUT capacitance, Magic's coupling between the MIM's
       own terminals included, is the first cut's 0.917 pF. The schematic's MIM is smaller by that coupling.
     - rows gain_tt, gain and gain_mismatch on the extracted feedback; feedback ``cf_ratio``
   * - 14
     - Rf's replica was one instance with m=20, and copies made with m share one mismatch draw, so the
       mismatch runs showed no averaging in the replica.
     - moderate
     - The replica is 20 separate devices.
     - gain_mismatch and testmode_mismatch
   * - 15
     - A feedback row of 0.917 pF within 0.5 % would fail at three corners by design, because the MIM corners
       move Cf by about 12 %.
     - moderate
     - The feedback's own row is its extracted capacitance over a kit MIM of 21.25 um square in the same
       deck, within 1 % at every corner, because Magic's coupling does not follow the MIM corners.
     - analog configuration of aegcsa_feedback, row cf_ratio
   * - 16
     - The toggle window closed at 19.9 us against an 18.4 us settle (ss_hot) and a 100 us row, and the
       start-up run ended at 4 ms against 3.8 ms and a 10 ms row, so a slower circuit would have failed as a
       measurement error.
     - moderate
     - Each pulse of the toggle bench comes 105 us after its change of BUF_EN, and the start-up run lasts
       10.5 ms.
     - toggle ``settle_us`` and startup ``ready_ms`` at ss_hot
   * - 17
     - The buffer's input devices were nf=3, and an odd finger count has no common centroid.
     - moderate
     - The input devices are nf=4 with the same W and L, each drawn as two 2-finger units of an ABBA row, and
       the mismatch runs were repeated on the re-fingered schematic before drawing.
     - lvs of aegcsa_buffer; gain_mismatch
   * - 18
     - A model buffer written as a follower with a bandwidth reads 6.8 ns (500 MHz pole) or 15.1 ns (48 MHz)
       against 11.2 ns on the transistors at tt, because FAR is restored through the buffer's gm with a time
       constant near 3.3 ns.
     - serious
     - The model's buffer is a transconductance with its output conductance, current limit and the
       capacitance at FAR, fitted from the buffer's own block run. The detector stays circuit elements.
     - model ``rise_error_pct`` at every corner (row model), and the model's own ``rise_ns`` (row model_rise)
   * - 19
     - Once the amplifier is drawn, a Miller fault patched into the schematic alone leaves the extracted Cc
       as it was, or fails LVS first, so the rise never moves.
     - serious
     - The planted patch makes Cc four plates in the schematic and in the layout script alike, and its build
       remakes both. One plate of twice the side is beyond the kit generator's 30 um limit and was not used.
     - faults miller_cc_rise (row rise) and miller_cc_model (row model_rise)
   * - 20
     - The specification asks for the sequencer's self-checking bench around the model, and a bench in
       Verilator alone has no channel in it.
     - moderate
     - The RTL drives the Verilog-A channel through d_cosim in ngspice, and the bench checks each code's INJ
       edges, the model's step against code/15 of code 15's, and DONE. The cycle cases run in Verilator in
       the same command, and the reset test in Icarus.
     - logic ``failures``, ``checks`` and ``x_outputs`` (rows logic_bench, logic_checks, logic_reset); fault
       phase_counter_early
   * - 21
     - The new measurement code (inject charge, return time, model fit, flow-report reader, count of unknown
       outputs) had no short tests.
     - moderate
     - Each has tests with a known answer tight enough to catch a factor of 2 or a swapped sign or edge, and a
       missing or garbled input that must fail.
     - tests/test_measure.py, tests/test_model.py, tests/test_logic.py, tests/test_flow.py

Review of the signed-off channel
--------------------------------

The signed-off channel, with the amplifier, buffer and feedback extracted, was run on cases that its benches did
not hold, and its waveforms and extracted netlists were read (cases 22 to 24 and 28). The plan for the next work
was then read, with the specification and the landed channel, by a reviewer who had no part in it and who ran
check decks in a copy (cases 25 to 27). Cases 25 and 26 concern a change of Rf that was withdrawn before it was
built, so nothing in the project carries it; their rows say which runs would show the fault again.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Rf in weak inversion returns a full-scale step at 5 to 7 nA, so a second 0.6 pC pulse 30 us after the
       first reads 4.8 % low at tt and 7.7 % low at ff_cold, because OUT has come back by only a third and the
       second step runs into OUT's lower rail. 50 us after the first it reads within 0.7 %.
     - moderate
     - Rf stays the replica-biased device (case 25 shows why a triode device is worse). The pile-up figures go
       in the datasheet beside the rate limit, and a row holds the gain of the second pulse 50 us after the
       first within 2 % of the first's. A faster return needs a current set by the bias block and is later
       work.
     - pileup ``ratio_30us`` and ``ratio_50us`` at every corner (row pileup on the 50 us ratio)
   * - 23
     - A 20 mV step on VDD with 10 ns edges moved OUT by -7.95 mV at tt and -7.4 mV at ss_hot, about 7 fC at
       the input or fourteen times the ENC, and no bench measured supply rejection.
     - moderate
     - A supply bench prints OUT's largest move within 30 us of the step and the gain from VDD to OUT and to
       VCM at 10 kHz and 1 MHz, and a row holds the step at 10 mV. The step enters through the buffer, whose
       output follows its supply by -27.6 dB and reaches IN through the detector; longer mirror and pair
       devices gained at most 6 dB, so the buffer was left as it is (note supply-buffer-rejection).
     - supply ``step_out_abs_mv`` at every corner (row supply_step), ``vdd_to_out_*_db`` and
       ``vdd_to_vcm_*_db``
   * - 24
     - The bias and injection blocks were schematics, so the channel's gain, rise and ENC were judged on a mix
       of extracted and schematic blocks, and the 15 MIM units and their wiring on IN, the most sensitive
       node, were never extracted.
     - serious
     - aegcsa_bias and aegcsa_inject are drawn by one Magic script each and listed with their layouts, so
       every bench of the channel simulates all five blocks extracted. Each has a configuration of kind
       analog with one row on the block alone. The channel is then drawn as one macro (layout/aegcsa_channel.tcl,
       128 x 130 um) with its LEF, and listed with its layout, so every deck that instantiates the channel
       simulates one flat extraction of it, top-level wiring included. The loop bench, which breaks both loops
       inside the channel, and the inject bench and the model's block runs, which take one block alone, keep
       the leaves' own extractions.
     - analog configurations aegcsa_bias, aegcsa_inject and aegcsa_channel (drc, lvs, lef and their rows,
       the macro's gain at 0.6 pC on its flat extraction); every row of the channel's configuration in the
       full sign-off run
   * - 25
     - A planned triode Rf (lvt PMOS, W 0.42 um, L 100 um, gate at VSS) keeps its n-well at VDD, so at
       ss_cold it reads 46 to 49 MOhm and 1 to 2 nA at 0.3 V. The second pile-up pulse then reads
       0.68 mV/fC, OUT stays 110 to 279 mV off IN through the toggle window, and the well becomes a supply
       path into IN.
     - serious
     - The change was withdrawn before it was built. Rf stays the replica-biased device.
     - nothing built; any later change of Rf is rerun on rfreturn, pileup and toggle at ss_cold
   * - 26
     - VRF also gates VCM's filter. Pulling VRF low for a different Rf puts the filter in strong inversion,
       so VDD reaches VCM at -5.5 dB at 10 kHz instead of -22.9 dB and OUT moves by +12.8 mV 10 us after a
       20 mV supply step.
     - serious
     - Withdrawn with case 25. A later change of VRF gives the filter its own gate net.
     - supply ``vdd_to_vcm_10khz_db`` at every corner
   * - 27
     - A drawn 3.17 um injection unit extracts 22.04 fF plus about 1.15 fF between its own plates, so code 15
       would read about 0.626 pC against the 0.6077 pC limit, and twenty dummy units with their top plates on
       IN would add about 0.45 pF there and slow the rise at ss_hot from 13.7 to 15.2 ns.
     - serious
     - The unit is sized from its extracted total, and the dummies have both plates on VSS. In the drawn
       array Magic adds about 1.9 fF a unit rather than the lone unit's 1.15 fF, so the unit is 3.01 um square
       and code 15 reads 0.589 pC at tt; the rise at ss_hot is 13.55 ns. inject_charge is judged on the
       extracted array (note inject-unit-size).
     - inject ``q_code15_pc`` (row inject_charge) and the array's own row on bit 3 against bit 0, extracted;
       pulse ``rise_ns`` at ss_hot
   * - 28
     - The kit's res_high_po_0p35 was seen silent in ngspice's .noise, which would leave the amplifier's
       nulling resistor and the bias block's poly resistors out of the ENC estimate.
     - moderate
     - A run outside CI replaces every poly resistor of the channel by a plain resistor of the value that the
       kit's model gives at the corner, and once more by a silent one, and reruns the noise bench. The case
       holds only for the kit's ngspice library: under the combined models that every bench loads, the poly
       resistor makes the thermal noise of its value, so ``enc_e`` already includes it. The poly resistors add
       3 to 7 electrons to the ENC (note poly-resistor-noise).
     - ``make noise-poly`` and its record doc/records/noise_poly.csv; noise ``enc_e`` in CI

Review of the gain-range plan
-----------------------------

The plan for a second gain range, beyond the specification, was read with the specification and the landed
channel by a reviewer who had no part in it and who built the new branch as a schematic beside the extracted
blocks in a copy (cases 29 and 30).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - In the quarter range, at ff_cold with the bootstrap on, 2.4 pC in 2 ns drove IN about 0.3 V up and
       turned the output stage's PMOS off. OUT then fell on the fixed 0.4 mA sink alone and ran 5.8 % past
       its settled level, so the peak read 0.2902 mV/fC against 0.2875. The small-signal margins stayed near
       100 degrees, so no margin row saw it.
     - serious
     - The amplifier has a second sink leg equal to M7, switched in by GAIN_LO through an lvt device on its
       drain side, so that with GAIN_LO low OUT sees only the switch's small drain. Cf2 was not enlarged,
       which would have spent the ratio row. The overshoot at 2.4 pC is 0.89 % at ff_cold and the peak reads
       0.2801 mV/fC (range bench, every block extracted); the second leg costs 0.91 mW in the quarter range.
     - range ``overshoot_lo_pct`` at 0.24 and 2.4 pC (row overshoot_lo) and ``gain_lo_mv_fc`` (row gain_lo),
       every corner
   * - 30
     - S must be lvt: at ss_cold 10 um devices read 1.84 kOhm (nfet) and 2.51 kOhm (pfet) against 17.5 and
       262 kOhm for standard devices, so about 100 um of each is needed for 100 Ohm. Drawn, every capacitance
       from X2 to IN adds to Cf in the default range, because X2 follows OUT through Cf2 there: each 9 fF
       costs about 1 % of gain.
     - moderate
     - S is an lvt transmission gate of 100 um a device. Its source and drain stripes face each other over
       the full width, and the drawn switch extracts 14.2 fF from X2 to IN even with metal1 kept off its
       stripes (31.5 fF with it), far above the few fF planned. All four plates are 20.62 um so the default
       range keeps its Cf, and a 52 fF metal comb from X2 to OUT, which counts only with S on, brings the
       extracted ratio of the two capacitances back to 3.997 to 4.001 (notes feedback-switch-coupling and
       feedback-four-plate-size).
     - the feedback configuration's rows cf_ratio (S off) and range_cap_ratio, extracted; range
       ``range_ratio``; pulse ``gain_mv_fc`` at ss_cold

Review of the drawn macro and of the next-stage plan
----------------------------------------------------

The drawn macro was run on cases that its benches do not hold (detector leakage, start-up in the quarter range
and with the bootstrap off); all passed but the pile-up at 30 us of case 22. The plan for a CR-RC shaper and a
peak detector was then read, with the specification and the landed channel, by a reviewer who had no part in it
and who worked it by hand (cases 31 to 38). A noise run of the macro with each device's part gave case 39. The
shaper and the peak detector are schematics beside the drawn channel, and the rows below name runs of the frontend
benches, where the channel is one flat extraction of the macro.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Both shaper stages invert, so SHAPED falls from VCM, to 0.30 V for code 15 at ss_cold and to about 0.17 V
       with the cap-low crossing, offsets and leakage. A one-way PMOS follower onto the hold capacitor stops 0.5
       to 0.6 V above its gate, and NMOS input pairs need 0.85 V of common mode.
     - serious
     - The one-way element is a common-source NMOS sink with its drain on Ch, driven through a diode by an OTA
       with an lvt PMOS pair, and PEAK's follower has an lvt PMOS pair with its well at VDD. The loop is closed
       from PEAK, so the follower's offset is inside it.
     - peak ``peak_ratio`` at 0.06, 0.2 and 0.6 pC and code 15, every corner (row peak_ratio); peakloop at SHAPED
       levels of 0.95, 0.3 and 0.17 V; the cap-low crossing was not run
   * - 32
     - The planned tail, return and pair rows read the CR-RC's own shape, which is 20 % of its peak 3 tau after
       it, so a good design fails every corner and the planted one-device pole-zero fault proves nothing.
     - serious
     - The tail is read from 10 to 30 us after the charge (0.12 % for the ideal shape), the return 8 us after a
       full-scale charge, and the pair 10 us apart from the quiescent baseline.
     - shaped ``tail_pct`` (row tail) and ``pair_ratio`` (row pair), every corner; the planted fault
       shaper_pz_one_device reads a tail of 6.2 % at tt (tail bench) and is caught by the tail row
   * - 33
     - The pole-zero error counts Rf's own W 2 / L 2 device, 8.6 % at one sigma with two devices in Rpz, so a 2 %
       tail row read just after the peak passes 20 mismatch samples with about 1.5 % probability. Cd's plates also
       missed the 14 fF that S adds to Cf's extracted 0.916 pF.
     - serious
     - Cd is two plates of 21.25 um, each equal to the feedback's extracted Cf with GAIN_LO low, and Rpz two
       devices equal to Rf on VRF. The mismatch samples run on the 0.06 pC tail alone, read from 10 us. A trim
       of Rpz's gate is left for later work.
     - tail ``tail_pct`` with 20 mismatch samples at tt (row tail_mismatch)
   * - 34
     - With the kT/C of each pole counted, the shaped ENC is near 1800 e, not the 1000 e first budgeted.
     - moderate
     - C2f is four plates, and the row on the ENC at SHAPED is 2000 e. A low-pass of 100 ns after A2, outside
       its loop, removes A2's output noise up to its crossover.
     - shapednoise ``enc_e`` at every corner (row enc_shaped), with its breakdown at each corner
   * - 35
     - Cd of two plates is 2.06 pF at cap high, so OUT's load exceeds the 2 pF on which the channel's rise was
       signed off.
     - moderate
     - The frontend reruns OUT's gain, rise and overshoot with the shaper as OUT's only load.
     - shaped ``gain_mv_fc`` and ``rise_ns`` (rows out_gain_shaped and out_rise_shaped), every corner
   * - 36
     - A PD_RST that is PD_RST_IN registered never moves with no clock in the application, and catches a 0.5 us
       pulse about half the time with one.
     - moderate
     - With the synchronised TEST_EN low, PD_RST_IN passes through a multiplexer; only test mode registers
       PD_RST.
     - logic bench cases pass_100ns_no_clock, pass_2000ns_no_clock, pass_100ns_clocked and
       ignored_in_hold, and the co-simulation's cosim_pd_rst_pass (row logic_bench)
   * - 37
     - Ten plates equal to Cf, Ch, four amplifiers and about 0.5 mm of 0.35 um poly do not fit 0.01 mm2.
     - moderate
     - Area budget 0.02 mm2. Nothing of the next stage is drawn yet.
     - none yet; the MIMs of the two schematics add up to 0.0107 mm2
   * - 38
     - A 20 us window at a 0.05 ns step is 400,000 points, so the shaper's benches at four corners and 20
       samples would take most of CI's time.
     - serious
     - Shaper transients step at most 2 to 5 ns and the detector pulse and INJ edges set breakpoints; the
       mismatch samples run the one-window tail bench.
     - CI wall time on a clean clone (README)
   * - 39
     - Three NMOS of W 2 / L 0.5 um, the bias block's reference diode and its mirror device and the buffer's
       tail diode, carry 62 % of the CSA's share of the ENC at a 1 us shaper, 96 % of it their 1/f noise,
       because the buffer's tails copy the chain 90 times.
     - serious
     - The reference diode and its mirror device are W 4 / L 2 in two fingers, with the replica sink shortened
       to L 17.5 to keep Rf's replica current, and the buffer's tail gates are fed from their diode through two
       lvt PMOS of L 10 gated to VSS, with 0.85 pF of gate capacitance. Both blocks are redrawn.
     - shapednoise's breakdown, ``enc_bias_chain_e`` (722 e before the repair, 115 e after, tt); shapednoise
       ``enc_e`` 1518 e before, 1306 e after at tt; noise ``enc_e`` (rows enc and
       enc_stretch); the bias, buffer and channel configurations
   * - 40
     - PEAK drifts down while armed, so a charge 3 us after PD_RST falls fails the held-step row at tt and
       ss_hot.
     - moderate
     - The datasheet gives a 1 us wait after PD_RST falls.
     - peak bench, 1 us wait only
