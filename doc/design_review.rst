Piatik design review
====================

1 Findings
----------

The plan was reviewed before any circuit existed, and a second reading of the
plan against the specification followed. Each finding below names the failing
case, its severity, the fix and the test or run that covers it. Runs are named
by their command; ``signoff run`` means ``signoff run signoff/piatik.toml`` in CI
on the commit that carries this table, with the converter core extracted from
its layout. The findings of the review of the first landing (S1 to S7) are in
section 2, those of the plan for the model, the logic and the flow (T1 to
T5) in section 3, those of the landing that drew the core and of the plan
for the gated ring (V1 to V5, W1 to W5) in section 4, those of the gated
ring's landing (U1 to U4, Z1 to Z5) in section 5, and those of the plan for
the two modes (V6, X1 to X5) in section 6.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, result
   * - R1
     - critical
     - Rm in series with the switch gives 6.9% depth against the 10% row, and
       a single inverter driver inverts every bit.
     - Rm (3552 ohm of high-resistance poly) always from piezo to vss, the NMOS
       switch across it and a two-inverter driver.
     - ``switch`` bench at ss, ``modulation_depth`` in ``packets`` at every
       corner, and ``test_envelope.py`` (depth known answer of 72.9%). Results
       in the README, section 4.
   * - R2
     - critical
     - At power-up vint sits above the threshold, the comparator output rises
       with the rail as a ramp, and an edge-triggered one-shot never fires.
     - Level-sensitive reset: rst is high while the comparator is high, for
       about 300 ns after it falls, and while rst_n is low.
     - ``convert`` starts from a source step with vint at 1.5 V and rst_n
       released at 60 us, at every corner (rows ``function_tt`` and
       ``function``). The ``powerup`` bench runs the extracted core from a
       source step with vint at 1.5 V at 1 and 5 nA, with rst_n released at
       2 us and at 60 us, at every corner (project rows
       ``powerup_first_event`` and ``powerup_period``, finding S5).
   * - R3
     - serious
     - A long reset device injects about 18 fC that follows the rail, moving
       the frequency by 1.65 to 1.8% across supply.
     - Reset switch of 0.29 um2 of channel. The plan's pair of short devices
       in series failed in simulation (doc/failures.md, circuits item 1), so
       one device (W 0.42 um, L 0.7 um) is used.
     - ``supply`` at every corner; the ``core`` bench prints vint 100 ns after
       reset (``vstart_mv``) at 1.62 and 1.98 V. The ``leakage`` bench holds
       vint at 0.55 V with the reset off and prints the current drawn, at
       every corner (project row ``reset_leakage``, at most 30 pA, finding
       S6). The model takes its start level from its own core run at 5 nA
       in the ``model`` bench (finding T4).
   * - R4
     - serious
     - A ring range and decoder window over 2:1 let 2T read as T, and address
       4 has no single-bit interval.
     - Ring held to 0.75 to 1.35 us, window 0.7 to 1.45 us, least-squares fit
       of every transition to whole multiples of T, a record with no
       single-bit interval raises, convert uses address 5.
     - ``test_envelope.py`` on synthetic records (addresses 1 to 7 at 0.75,
       1.0 and 1.35 us, both orders, single-packet records of addresses 4, 6
       and 7 raise); ``ring`` bench and the project row
       ``ring_period_supply``.
   * - R5
     - serious
     - A schedule of events that counts tx-off events as missing, or passes a
       transmitter stuck on.
     - One event, then four periods tx on, then four tx off; packets_ok counts
       tx-on packets and is 0 on any missing packet or any carrier drop after
       a tx-off event.
     - ``test_packets.py`` (4 correct give 4, a dropped packet gives 0, a
       packet in tx-off gives 0); ``function_tt`` in ``convert``.
   * - R6
     - serious
     - About 1,000 transistors under a 2 MHz carrier make CI too slow.
     - Carrier only in ``convert`` and ``packets``; other macro benches keep
       the piezo load and take a 0.5 us maximum step; every deck ends with
       ``rusage``.
     - Closed by finding S1: the carrier runs only around each event, and
       the records end where their figures do. Run time per deck is in the
       README, section 6.
   * - R7
     - minor
     - The ring draws 4 to 6 uA while running, and power over all periods
       understates transmit power.
     - Budget 5 uA and 40 pC per packet; power over the tx-on periods only.
     - ``ring`` prints ``i_run_ua``; ``convert`` prints ``power_uw`` over
       the tx-on periods.
   * - R8
     - serious
     - A settled-to-final start-up time fails 20 us even with a perfect
       start-up, because the rail itself takes longer.
     - Start-up time from the rail at 90% of its final value to Iref within 5%.
     - ``startup`` at every corner from all-zero nodes; the planted fault
       ``tests/faults/bias_no_startup.patch`` must fail ``bias_startup``.
   * - R9
     - moderate
     - The gain budget left out the MIM perimeter term and the full dead time,
       which put typical near 6.3 kHz/nA and ss 4% from the limit.
     - C sized from the full period expression for 7.0 kHz/nA at tt.
     - ``gain_3na`` in ``convert`` at every corner and ``gain_3na_mismatch``
       over 8 samples.
   * - P1
     - serious
     - Linearity and supply shift are judged on the schematic core, so 1 fF
       from rst to vint in the layout (0.25% more shift) would go unseen.
     - The macro benches must simulate the core extracted in the same run,
       and fail when that netlist is missing.
     - signoff/piatik.toml lists the drawn core as a cell with its layout,
       so every macro deck simulates the netlist extracted in the same run.
       The project row ``rst_vint_coupling`` in signoff/core.toml prints the
       capacitance from rst to vint, 0.23 fF extracted at tt, of which
       0.12 fF is the reset switch's own overlap (``coupling`` bench,
       ``signoff sim`` on core.toml and on its schematic).
   * - P2
     - serious
     - A ring whose period follows the supply leaves the decoder window at
       ff with 1.62 V and at ss with 1.98 V, points that no bench decoded.
     - The ring switches at an NMOS gate voltage, not at half the rail, so
       its period barely follows the supply; the decoder window is unchanged.
     - Project row ``ring_period_supply``: ring period at 1.62 and 1.98 V at
       every corner, within 0.75 to 1.35 us; project row ``packet_path_supply``:
       two packets through ring, packetizer and switch, bit by bit, at both
       sources of every corner. The ``packets`` bench decoded addresses 1
       to 5 at 1 and 5 nA at ff with 1.62 V and at ss with 1.98 V
       (``make crossings-decode``, doc/crossings.md, section 4).
   * - P3
     - serious
     - The switch bench read Ron in parallel with Rm and Rp, so a 187 ohm
       switch read 178 ohm and passed.
     - Ron = 1/(I/Vhigh - I/Vlow) from the piezo voltages with data high and
       low at the same current.
     - ``switch`` bench, row ``switch_ron`` at ss.

2 Review of the first landing
-----------------------------

The first landing was reviewed from a CI run on a clean clone and by reading
the specification, the plan and the project side by side. The findings and
the runs that cover them are given below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, result
   * - S1
     - serious
     - Each ``convert`` run took 360 s alone, most of it in steps under 10 ps
       at logic edges and in carrier-limited steps over the whole record.
     - The carrier runs only from about 2.5 us of ramp ahead of each event to
       about 11 us after it; records end at the event their figures need;
       one period a point in ``linearity``, ``supply`` and ``ripple``. The
       tolerances stay, because looser ones lose flip-flop states
       (doc/failures.md, section 4).
     - Each macro deck at tt on the extracted core, run alone: 126 to 300 s
       of CPU, linearity at the bound of 300 s. The figures of the old and
       new settings at tt and ss agree within 0.007% and 0.0002 points
       (README, section 6.1).
   * - S2
     - minor
     - The packetizer's synthesis script read the Liberty file from an
       absolute path.
     - rtl/packetizer.tcl takes it from PDK_ROOT.
     - ``make all`` on a clean clone in CI.
   * - S3
     - moderate
     - event was high through the power-on hold and gave one more pulse at
       release.
     - A flip-flop clocked by the fall of rst arms the event gate after the
       first reset that follows release.
     - ``convert`` counts event pulses from t = 0 against the comparator's
       trips after release (project row ``event_conversions_only``, 0 at
       every corner).
   * - S4
     - serious
     - The ring mismatch row at tt could not fail.
     - Eight fixed-seed samples at ss and ff at both source limits.
     - Project row ``ring_period_mismatch``: 0.755 to 1.284 us over the 32
       runs in CI, against 0.75 to 1.35 us. The low end, at ff and 1.98 V,
       is the thinnest margin of any row.
   * - S5
     - critical
     - No run released rst_n while vint sat above the threshold with the
       bias still off.
     - ``powerup`` bench with rst_n released at 2 us and at 60 us.
     - Project rows ``powerup_first_event`` and ``powerup_period`` at every
       corner, 1 and 5 nA.
   * - S6
     - serious
     - A floating vint reads no leakage.
     - vint held at 0.55 V through the sensor port, current printed positive.
     - Project row ``reset_leakage``, at most 30 pA at every corner.
   * - S7
     - serious
     - A row missed on the extracted core could have moved to the pending
       list and passed CI as open.
     - gain_3na, linearity and supply_shift keep gating; a miss on the
       extracted core is mended in the layout or the circuit.
     - ``signoff run`` on piatik.toml with the extracted core. No locked row
       was missed there. The extracted gain fell from 7.11 to 6.21 kHz/nA at
       tt, and the MIM was resized to bring it back to 7.0; the extracted
       bias started 18 us late at ss, and its start-up was mended
       (doc/failures.md, circuits items 20 and 23; project row
       ``core_bias_startup``).


3 Review of the plan for the model, the logic and the flow
----------------------------------------------------------

The plan for the model, the packetizer's bench and its flow was reviewed
against the drawn core before they were built. The findings and the runs that
cover them are given below, with results from the run of .ci/run on a clean clone of commit 3af62de on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, result
   * - T1
     - serious
     - Once the core is drawn, the macro benches simulate the core extracted
       from the GDS, so a wrong MIM size patched into
       circuits/integrator.spice changes no simulated netlist and the
       capacitor fault goes uncaught.
     - layout/core.py reads every size from circuits/, the fault
       (tests/faults/integrating_capacitor.patch) carries
       ``build = "make layout"``, and the model takes its capacitance from the
       extracted core.
     - ``signoff run``, faults check: the capacitor fault fails the model's
       gain row (``model_gain``) with 3.71 to 4.11 kHz/nA at the three
       corners. The extracted capacitance at vint reads 398 to 440 fF, and
       the model still agrees with the faulty core within 0.54%.
   * - T2
     - serious
     - A ring clock of 833.33 ns and an event clock of 25 us have no common
       period, so OpenSTA times acknowledge to request across them at 0.1 ns
       (worst setup -1.15 ns at ss), while declaring them asynchronous leaves
       the crossings untimed.
     - The ring clock is constrained at 0.75 us, and both crossings are
       bounded by ``set_max_delay`` from the handshake with the reason in
       flow/packetizer.sdc (300 ns from start to clk, 15.9 us from clk to
       start).
     - ``flow`` bench: 0 routing violations, setup slack 147.77 ns slow and
       149.31 ns fast, hold slack 0.135 ns slow and 0.118 ns fast.
   * - T3
     - serious
     - A logic bench that reads the model bench's parameter file finds
       nothing on a clean clone, and parallel corners overwrite a shared path.
     - The packetizer bench drives the model at the ends of its parameters'
       ranges (ring period 0.75 and 1.35 us, 1 and 5 nA), written in the
       bench. Every bench writes only in its own run folder, the flow too.
     - ``logic`` bench in .ci/run on a clean clone: 0 failed checks and 0
       unknown outputs on the RTL and the mapped netlist (rows
       ``logic_bench`` and ``logic_reset``).
   * - T4
     - serious
     - A model that takes trip level, start level and dead time from the
       core run that it is compared with, and C as I t / dV, reproduces the
       measured period whatever the circuit does.
     - Each parameter from its own block run: C from the admittance at vint
       of the extracted core, the comparator's trip and delays from ramps at
       the 1 and 5 nA slopes, the start level from a core run at 5 nA, the
       one-shot's delay and extension, the leakage and the ring from their
       own decks. The compared core run supplies only its period.
     - ``model`` bench at every corner, row ``model_agreement``:
       0.62% at tt, 0.78% at ss and 0.37% at ff, against at most 3%.
   * - T5
     - moderate
     - In Icarus, ``assert ... else $error`` prints an ERROR line that the
       sign-off reads as a crash rather than a failed check, so the
       bit-order fault would no longer count as caught.
     - The bench reports its checks only as printed counts and ends normally
       when a check fails.
     - ``signoff run``, faults check: the bit-order fault
       (tests/faults/packetizer_bit_order.patch) fails ``logic_bench`` with
       72 failed checks.


4 Review of the landing that drew the core, and the gated ring
--------------------------------------------------------------

The CI run of commit 62e2a9f was reviewed for the packet path under mismatch,
the supply shift, the wiring on vint and the ring's idle current (V1 to V5),
and the plan for the gated ring before it was built (W1 to W5). V6 to V9 are
taken up by the modes and the whole macro. The results below come from the
run of .ci/run on a clean clone of commit 91809d6 on 2026-12-25, with the
core, the ring and the modulator extracted from their layouts.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, result
   * - V1
     - critical
     - ``convert`` at tt with mismatch samples 4 and 5 sent every bit at
       1.50 and 1.52 us, outside the ring's and the decoder's windows, so no
       packet decoded. The function row was judged at the nominal corners
       only, and ring_period_mismatch left out tt.
     - The bias's vbn diode is nine unit devices and its vbp diode four, and
       the ring's PMOS diode and stage sources two W 2, L 4 um copies each,
       which cut the period's sigma from 12.0% to 6.4% (doc/failures.md,
       section 6). tt is back in ring_period_mismatch, without a reason.
     - Project row ``function_mismatch`` over the eight samples that
       gain_3na_mismatch runs: 4 in every sample. ``ring_period_mismatch`` at tt, ss
       and ff, eight samples at each source limit: 0.815 to 1.283 us. Project
       row ``ring_period_margin``, 0.7875 to 1.2825 us for 5% inside the
       window: one sample at ss and 1.62 V at 1.2828 us, listed in
       signoff/pending (doc/failures.md, section 6).
   * - V2
     - serious
     - The reset switch's channel charge follows the rail and set most of
       the 0.33% supply shift at tt.
     - A half-length dummy on vint driven by the complement of rst
       (doc/failures.md, circuits item 24, and section 5 for the start
       levels before and after).
     - Project row ``supply_shift_tight`` (at most 0.2%): 0.008, 0.069 and 0.110% at tt,
       ss and ff.
   * - V3
     - moderate
     - 17.8 fF of extracted wiring between vint and vss for a short track.
     - 7.1 fF of it was Magic's met4-over-met3 coupling inside the MIM,
       counted beside the kit model's own terms. piatik/extraction.py takes
       it out in ``make layout``, every configuration simulates that
       netlist through signoff's ``extracted`` key, the integrator is
       turned so that vint's column is short, and the MIM is 9.2 um.
     - doc/failures.md, section 5. ``core_gain_3na`` in
       ``signoff run signoff/core.toml``: 7.008, 6.714 and 6.882 kHz/nA; ``gain_3na``:
       7.004, 6.712 and 6.876 kHz/nA; ``model_gain``: 7.055, 6.768 and 6.912 kHz/nA.
   * - V4
     - serious
     - The ring's steered sink drew 0.457 uA always, 43% of the macro's
       1.064 uA at 3 nA.
     - The sink is cut while stopped, and its gate and the stage mirrors'
       gate are held through the stop by switches that open before the
       sink's drain falls (doc/failures.md, circuits items 28 to 31).
     - ``power`` bench, block currents at 3 nA at tt (datasheet, section 5):
       ring 0.217 uA, macro 0.640 uA. Project row ``power_gated``
       (at most 1.3 uW): 1.151 uW.
   * - V5
     - moderate
     - Two combinations of devices, temperature and passives were missing
       from the crossings, and one gave 1.394 us.
     - Both are corners of signoff/crossings.toml. Four sink geometries were
       tried on the schematic ring and the drawn ring's stage capacitors
       were then cut to W 5.14 um (doc/failures.md, section 6).
     - ``ring_period`` in ``signoff run signoff/crossings.toml``: 0.756 to 1.342 us
       over the eight combinations at both source limits.
   * - W1
     - serious
     - The packetizer needs at least the SDC's 300 ns from enable to the
       first clock edge, plus the clock tree's latency.
     - The ring bench prints the second enable to the first rise and the
       enable to the ring's stop.
     - Project rows ``ring_first_edge`` (eight samples) and
       ``ring_first_edge_nominal``, at least 0.301 us: 0.361 at the least over every sample, 0.411 over those at tt us.
       ``ring_stop``, at most 7 us: 4.31 to 5.76 us.
   * - W2
     - moderate
     - A 1.2 uW row would have had no margin over the expected figure.
     - The row is set at 1.3 uW from the block current table.
     - Project row ``power_gated``: 1.151 uW at tt.
   * - W3
     - serious
     - A gated ring node recharged from a small current takes longer than a
       bit, and recharging it from vbn steps the core's bias.
     - The ring's bias nodes are held through the stop, and the sink runs
       while rst_n is low so that both start from vbn (doc/failures.md,
       circuits item 29).
     - Project row ``ring_first_period``, the first period after a 150 us
       stop over the mean of periods 2 to 4, 0.95 to 1.05: 0.979 to 0.991.
       ``packet_isolation_tight`` (at most 0.05%): 0.045, 0.020 and 0.087%, listed in
       signoff/pending with three attempts (doc/failures.md, section 7).
   * - W4
     - serious
     - A ring bench that enables once after an operating point reads a
       start that no gated packet has.
     - benches/ring.sp enables twice, the second time after at least
       150 us, drops en after clock rise 5, and reads the second packet.
     - ``ring_period_supply`` reads periods 2 to 4 of the second packet:
       0.860 to 1.149 us.
   * - W5
     - moderate
     - Centring the chip's gain on a corrected capacitance while CI
       simulates Magic's would leave the rows about 3 to 8% low.
     - The netlist that signoff simulates is corrected, so that the rows,
       the model and the datasheet give one gain.
     - As V3.

5 Review of the gated ring's landing: run time, tolerances and isolation
------------------------------------------------------------------------

The CI run of commit 713a0b8 was reviewed for the cost of a packet, the
tolerances and the period shift that the gated ring brought (U1 to U4), and
the plan drawn from it was read once more (Z1 to Z5). The results below come
from the runs named in each row, on the working tree that carries this table,
with the core, the ring and the modulator extracted from their layouts.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, result
   * - U1
     - serious
     - CI took 224 to 268 CPU-minutes, and a packet in ``convert`` about
       9,200 of its 58,234 points.
     - A packet's points were split by block, and the decks were found to run
       at a truncation tolerance of one because of their XSPICE counters.
       Every deck now counts events by pausing the transient, so it runs at
       the tolerances that its configuration names.
     - Burst table (doc/failures.md, section 4.1); ``convert`` at tt
       30,139 points and 134.5 s against 58,234 and 366 s (README, section
       6.1); .ci/run on a clean clone of commit 5ceb04f: 115.1 CPU-minutes
       and 1063 s of wall time on 8 cores.
   * - U2
     - serious
     - The period shift with packets rose to 0.087% at ff, cause unknown.
     - The period was split into reset, ramp and comparator delay. The
       ring's held sink gate steps vbn at each enable, which shortens the
       one-shot's extension and lifts the comparator's tail at the release.
       An lvt gate of 0.55 pF damps vbn (doc/failures.md, circuits item 38).
     - ``convert`` prints the three times on and off at every corner and
       sample. Steady shift, at most 0.05%: 0.0218, 0.0106 and 0.0425% at
       tt, ss and ff (packet_isolation_tight_nominal), 0.0178 to 0.0325% over
       the 8 samples at tt (packet_isolation_tight); 0.0451, 0.0198 and
       0.0871% before, counting every tx-on period.
   * - U3
     - moderate
     - Whether the tolerances hide a race or an integration error was
       never shown.
     - ``make convergence`` compares seven option sets with a reference at
       reltol 1e-6 and chgtol 1e-18 in ``packet_path`` (doc/failures.md,
       section 4.2).
     - Every set from reltol 1e-3 to 1e-5 with chgtol 1e-16 or less keeps
       every edge and state at the five cases run, the logic within 1.42 ps
       of its own clock edge at 1e-4. The ring's phase drifts by 0.0785% a
       period at ff and 1e-4, so no set but the reference meets the 50 ps
       rule (signoff/pending). chgtol 1e-16 is 0.03 of the smallest latch
       node's 3.17 fC.
   * - U4
     - moderate
     - The power bench repeated the macro's instances and wire loads.
     - The macro's supply is split into vdda (core) and vddd (packet path),
       and benches/power.sp includes circuits/piatik.spice and meters both.
     - ``power`` at tt: vdda 0.400 uA, vddd 0.241 uA, 0.640 uA and
       1.151 uW in all before the vbn gate, the same figures as the block
       meters gave; power_gated, at most 1.3 uW, 1.154 uW with the vbn
       gate.
   * - Z1
     - serious
     - Set-up, hold and pulse-width margins cannot decide a tolerance, and
       the ring bench loaded clk with five clock pins, not six.
     - Tolerances by convergence (U3); the margins printed once at the
       reference; six clock pins on the ring bench, with clk's level after
       each stop.
     - Set-up 335 to 460 ns against 0.4 to 0.6 ns, hold 0.25 to 0.59 ns
       against 0.04 to 0.15 ns, pulses over 358 ns against 2.5 ns
       (doc/failures.md, section 4.2). Project row ring_clock_after_stop,
       at most 0.25 of the rail: at most 0.0034 over the 48 samples.
   * - Z2
     - serious
     - vint fell 0.5 to 0.9 mV behind during a packet, about the size of
       chgtol.
     - ``convert`` at ff was rerun at reltol 1e-5 and chgtol 1e-17 before
       any cure, and the charge was traced through the bias.
     - The lost charge stayed 0.160 fC at both tolerances, so it is not an
       integration error (doc/failures.md, section 7); cured as U2.
   * - Z3
     - serious
     - 150 CPU-minutes needs a packet at about half its cost.
     - A budget from the cost of a packet and of a carrier microsecond for
       every bench of this stage and the next two (README, section 6.1.2).
     - Macro decks 72 CPU-minutes alone, the following stages about 52
       more; about 178 CPU-minutes for CI with them, against 180 (README,
       section 6.1.2).
   * - Z4
     - moderate
     - ngspice names no node as limiting a step.
     - The packet was split by substitution: the ring alone, the
       packetizer on a recorded clock, the modulator on a recorded data, each
       with ``rusage all``.
     - Ring 4,999, packetizer 3,624 and modulator 444 points above their
       idle baselines, 7.4% above the whole packet's 8,441, all cut by
       truncation error (doc/failures.md, section 4.1).
   * - Z5
     - moderate
     - The first tx-on period after release is shorter and dilutes the
       period shift.
     - A steady shift over tx-on periods 2 to 4, read by
       packet_isolation_tight over the 8 samples and by
       packet_isolation_tight_nominal at every corner; the locked row keeps
       its figure.
     - tests/test_post.py, a synthetic record with a short first tx-on
       period; the rows as U2.

6 Review of the plan for the two modes
--------------------------------------

The plan for the gain trim and the FM0 frame was read for faults before it
was built (X1 to X5), beside finding V6 of the review of commit 62e2a9f. The
results below come from the run of .ci/run on a clean clone of commit 4e72516
on 2026-12-25, with the core, the ring and the modulator extracted from their
layouts, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, result
   * - V6
     - serious
     - A reader that sees one tag cannot find the bit period of addresses
       4, 6 and 7 in the specification's frame, which hold no single-bit
       run, while the ring is known only to 0.75 to 1.35 us.
     - A pin frame selects FM0 baseband with a closing dummy 1, one ring
       period a half symbol, beside the specification's frame; the limit
       of the specification's frame is stated in the datasheet.
     - ``frames`` bench, each packet read from its own window alone: FM0
       8 of 8 at tt, at the four crossings and over 8 samples at tt; the
       specification's frame reads 5 of 8 at tt (stretch row
       frames_specification).
   * - X1
     - critical
     - A part trimmed at 27 C would drift by up to 9.4% from 0 to 70 C at
       ff, so a search at each corner's own temperature hides the error of
       a part calibrated once.
     - The trim search calibrates each corner, sample and crossing once at
       27 C and 1.8 V and judges that code under the corner's own
       conditions and at 0 and 70 C. The drift's cause, the comparator's
       input device in triode at low vint, is cured with a regular-Vt pair
       saturated over the whole ramp (Piatik design failures, section 8).
     - ``trim`` bench: error at 27 C and 1.8 V +0.23 to +0.90% at the
       corners and crossings and -1.08 to +1.14% over 30 samples; under
       each corner's own conditions within 0.9%, and at 0 and 70 C within
       1.2%. Drift at fixed process, passives and 1.8 V from 0 to 70 C at
       most 0.15%, against 9.4% at ff before the cure.
   * - X2
     - serious
     - FM0 from idle to idle needs an even number of changes, which four
       bits give only for some addresses; an 11-period packet also moves
       the handshake bound and the carrier windows.
     - Every FM0 frame closes with the dummy 1; the half-symbol levels of
       all eight addresses are tabulated; frame is sampled with addr at the
       first edge; the SDC's clk-to-start bound is 8.05 us; the carrier
       windows of ``convert`` and ``packets`` follow the frame.
     - tests/test_fm0.py (every address in both codes at 0.75 and 1.35 us,
       garbled frames refused); ``make logic`` (both codes, frame changed
       during a packet); flow rows; ``convert`` in FM0 at 3 and 5 nA at
       tt: 1.65 uW, steady shift 0.0117% at 3 nA and 0.0091% at 5 nA, 4
       packets decoded at each.
   * - X3
     - serious
     - The DC leakage bench holds vint still, so an off trim unit's
       switch never shows its leakage up a ramp.
     - The leakage bench adds a ramp at 1 nA with every unit off and weighs
       the off switch's current by the plate's swing over vint's.
     - Row array_leakage: 3.13, 2.21 and 12.5 pA at tt, ss and ff.
   * - X4
     - serious
     - Both end codes at three corners, extra macro runs, a 16-code search
       and a carrier bench at five corners would overrun CI's budget.
     - End codes on the core alone; the search starts from the predicted
       code; the ``frames`` bench runs where the ring sits at its window's
       ends, with the packetizer's mapped cells as event-driven primitives;
       crossings at the macro's tolerances; ``convert`` ends one transmit-off
       period after the packets.
     - README, section 6.1.2: the cuts and each bench's CPU. CI still takes
       215.7 CPU-minutes against 180, because the FM0 packetizer's
       transistors raise the cost of every macro deck; listed in
       signoff/pending.
   * - X5
     - moderate
     - FM0 at tt, ss and ff sees 0.94 to 1.09 us only, and a reader window
       over 2 to 1 would read an all-whole-symbol frame at twice its period.
     - The ``frames`` bench runs at tt, ss_passives_low, ff_passives_high,
       ff_0c_passives_high, ss_70c_passives_low and mismatch samples at tt;
       the FM0 reader's window is 0.72 to 1.40 us.
     - As V6, and the known answers at 0.75 and 1.35 us in
       tests/test_fm0.py.
