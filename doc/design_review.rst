Design review
=============

The plan was reviewed before circuit work, and the plan's findings 1 to 13
are kept below with the test or run that covers each. A second reading of
the plan added cases S1 to S3. Every result names the run that produced it:
``signoff run signoff/ldo.toml`` (the CI run by ``.ci/run`` on a clean
clone at commit 430ac26, schematic netlists, three corners with mismatch
samples where a row asks for them), ``signoff sim`` of
one bench at one corner, or a design run of ``design/review.toml``
(``make review``).

Findings of the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - Three high-impedance nodes inside the compensation loop gave
       right-half-plane poles.
     - high
     - The two current buffers are the NMOS and PMOS cascodes of the
       output branch and deliver CC1 and CC2 into GATE. Stage 1 is a
       current-mode stage with diode loads.
     - ``stability`` at every corner, Tian probe at GATE, loads 0 to 3 mA,
       TM = 00 and 10. ``loadstep`` waveform at tt.
     - Phase margin at least 52.5 degrees over all 600 points (ff_hot,
       1.6 V, sample 3) and undershoot at most 33.8 mV (CI run). The load
       step at tt settles with no ringing (waveform of ``signoff sim ...
       loadstep --corner tt``).
   * - 2
     - The two buffers' paths cancelled.
     - medium
     - Both buffers act on GATE with the same sign.
     - ``hcc_sign`` of ``design/review.toml`` at tt: AC from the capacitors'
       VOUT plate to GATE through CC1 alone and CC2 alone, main loop open.
     - At 1 MHz CC1 alone gives +18.0 degrees at 23.5 dB, CC2 alone +22.2
       degrees at 22.9 dB. The signs agree.
   * - 3
     - A stability bench broken at VFB only hides an unstable local loop.
     - high
     - Tian probe at GATE, where every loop passes, with the VFB reading
       printed beside it as ``pm_vfb_deg``.
     - ``stability`` and the planted fault ``cc2_to_gate`` (CC2 returned to
       GATE), aimed at the phase margin row.
     - With the fault the margin at tt falls to 43.1 degrees
       (``signoff sim`` of the patched copy at tt). The CI run catches it
       in its ``faults`` group: 42.0 degrees at ff_hot, 1.6 V, sample 3,
       with 96 of 600 points under 45.
   * - 4
     - Start-up ran VOUT towards VIN.
     - high
     - A rising VOUT pulls GATE up through both buffers, and the pull-down of
       the output branch is limited. Two more start-up faults were found and
       fixed (see ``doc/failures.rst``): CBP floating while disabled, and a
       cascoded NMOS-side diode that overshot at turn-on.
     - ``startup`` at every corner, VIN 3.6 V, 0 mA.
     - Peak at most 1.236 V against 1.32 V, and within 2% of final from
       20 us after enable, at every corner and sample (CI run).
       The waveform at tt (``signoff sim signoff/ldo.toml startup --corner
       tt --samples 0``, commit d549c13) rises in two steps: VOUT reaches
       0.73 V, falls to 0.66 V while CC1 and CC2 pull GATE back up to VIN,
       and reaches 1.2 V 0.7 us later. The start-up is not monotonic; no
       row of the specification asks that it be.
   * - 5
     - A pass device sized on the -2% line saturates the loop at ss,
       1.6 V.
     - high
     - Width for 3.35 mA at VIN 1.6 V, VOUT 1.2 V, GATE 0.4 V at ss -40 C
       and ss 125 C (480 um at 0.45 um).
     - DC run of ``ldo_pass`` with GATE at 0.4 V. ``accuracy`` at ss_cold
       prints ``gate_min_v``.
     - 3.97 mA at ss -40 C and 4.50 mA at ss 125 C (ngspice DC run of the
       device at W = 480 um). ``gate_min_v`` is 0.46 V at ss_cold, 3 mA,
       1.6 V (``signoff sim``, no mismatch). The crossing ss 125 C, 1.6 V is
       in ``make crossings``, which has not been run yet.
   * - 6
     - Light-load leakage judged at the wrong gate voltage.
     - medium
     - The pass current at ff, 125 C, VSG 0.2 V, VSD 2.4 V stays under
       13 uA.
     - ``pass_leak`` of ``design/review.toml`` at ff_hot. ``accuracy`` at
       ff_hot covers 0 mA at 3.6 V.
     - 1.55 uA.
   * - 7
     - A test load switched at logic speed drops VOUT by volts.
     - medium
     - The load ramps over at least 1 us. The function figure is taken in
       settled windows and the dip at each TM edge is printed.
     - ``function`` at every corner.
     - The load rises in 2.1 to 2.3 us and falls in 1.4 to 1.6 us (block
       runs of ``ldo_test``). Dips at the TM edges are printed by
       ``function``. The largest is at TM = 10, where the load turns off
       and the buffer turns on together.
   * - 8
     - Disabled bias state undefined.
     - medium
     - The IBIAS diode and the EN receiver stay on. Only the branches
       feeding ldo_ea, ldo_test and the gate pull-up are switched.
     - ``startup`` and ``function`` print V(IBIAS) and ENA before EN rises.
       ``function`` ends with EN low for 20 us.
     - V(IBIAS) is 0.85 to 1.01 V and ENA is at 0 V before EN rises, and
       VOUT is under 6 mV at the end of the EN-low window (CI run).
   * - 9
     - VIN of 3.6 V is above the models' 3.3 V.
     - medium
     - No device should see more than VIN. The datasheet states the 9%
       exposure.
     - ``function`` prints ``device_voltage_bound_v``, the largest spread
       of all node voltages through the run, which bounds every device's
       VDS, VGS and VGD. Own row ``device_voltage`` at most 3.6 V.
     - Not met: 3.98 V at ff_hot just after EN falls (CI run). The cut
       bias lines ITN and ITP floated and were kicked 0.4 to 0.5 V beyond
       the rails (4.23 V); keepers now hold them, and gate capacitors hold
       the load switch's latch nodes. What remains sets the bound: the
       middle nodes of the self-cascode mirrors in ldo_bias, 0.1 V above
       VIN and 0.3 V below GND, which no single device sees across it. One
       real overstress remains: a latch node of the level shifter still
       dips 0.28 V below GND at a TM edge, so the latch's weak PMOS sees
       3.9 V from gate to source. The row stands in ``signoff/pending``.
   * - 10
     - The CPU budget assumed 5 s a run.
     - low
     - Every bench is timed once at ss_cold, transients have short fixed
       stop times, and DC figures come from DC decks.
     - One timed ``signoff run``, and each bench at ss_cold.
     - See the README for the CI time. Each bench at ss_cold, one core,
       wall clock (``signoff sim signoff/ldo.toml BENCH --corner ss_cold
       --samples 0 -j 1`` at commit 430ac26): accuracy 1.7 s, stability
       199.8 s, loadstep 7.2 s, psrr 1.7 s, startup 18.3 s, readout 8.7 s,
       quiescent 3.9 s, buffer_loop 19.5 s, function 8.2 s. Stability is
       the long one: 20 AC runs, and at ss_cold several operating points
       come from ngspice's transient fallback (``doc/failures.rst``).
   * - 11
     - The buffer's input on VFB eats the phase-margin allowance.
     - low
     - The stability bench runs the whole regulator with ldo_test attached,
       with TM = 00 and TM = 10.
     - ``stability`` at every corner, both test modes.
     - Both modes are part of the phase margin row of the CI run, which
       gives at least 52.5 degrees.
   * - 12
     - Regulation budgeted on loop gain.
     - low
     - EA gain from VFB to GATE of 60 dB or more at every point.
     - ``accuracy`` prints V(VFB) - V(VREF) and V(GATE).
     - Without mismatch, at each corner GATE moves 2.43 to 2.53 V while
       V(VFB) - V(VREF) spans 4.3 to 6.4 mV, a DC gain of 52 to 55 dB. The
       60 dB target is missed, while the output stays within -0.52 to
       +0.55% (``signoff sim signoff/ldo.toml accuracy --samples 0`` at
       commit 430ac26).
   * - 13
     - The model lacked node capacitances and the output range.
     - low
     - The model's parameters include them.
     - The model comes later.
     - Not built. Listed in ``signoff/pending``.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Test or run and result
   * - S1
     - Benches that name ldo_ea and ldo_hcc never see the extracted core.
     - Every bench instantiates ``ldo_core`` (through ``ldo_top``, or
       directly where a probe must sit in a wire). A configuration of kind
       analog for ``ldo_core``, running ``stability`` and ``loadstep`` on
       its extracted netlist with ``ldo_pass`` and ``ldo_cout`` in place,
       comes with the drawn core.
     - The analog configuration is not built yet and stands in
       ``signoff/pending``.
   * - S2
     - With VIN up before IBIAS, GATE floats and VOUT can go towards VIN.
     - ``ldo_bias`` holds ENA low, and so the GATE pull-up on, until a
       mirrored copy of IBIAS flows, whatever EN does.
     - ``startup`` adds two power-ups with IBIAS 10 us after VIN, EN high
       and EN low. Own rows ``off_without_bias_en_high``,
       ``off_without_bias_en_low`` and ``peak_bias_late``: VOUT stays
       under 17.4 mV until IBIAS arrives, and peaks at 1.215 V after it
       (CI run).
   * - S3
     - A regulator that never turns off passes every row.
     - ``late_error_pct`` and ``vout_error_pct`` read 100% when VOUT
       exceeds 0.1 V before EN rises or at the end of the EN-low window.
       EN and TM are driven between 0.3 V and 0.9 V.
     - With the EN receiver's gate tied to VIN in a copy of the tree,
       ``startup`` at tt gives ``late_error_pct = 100`` with VOUT at 1.224 V
       before EN rises (``signoff sim``). Own rows ``off_before_enable``
       and ``off_after_disable``: VOUT under 17.4 mV before EN rises and
       under 5.8 mV at the end of the EN-low window (CI run).

Findings of the first build
---------------------------

The first build was read again with its waveforms. The two findings below
concern the test and bias blocks. Results come from ``signoff sim
signoff/ldo.toml function --corner C --samples 0`` of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Test or run and result
   * - R2
     - The test load switched off in 0.15 to 0.2 us. At TM 11 to 00 VOUT
       reached 1.333 V at ff_hot.
     - REF follows the load gate down, a near-constant current discharges
       both, and ITN is cut from the fast side of the level shifter.
     - Own row ``tm_edge_peak``, the highest VOUT within 10 us of any TM
       edge, at most 1.32 V: 1.235 V at tt, 1.207 V at ss_cold, 1.246 V at
       ff_hot (1.240 to 1.250 V over three samples). The lowest is
       1.175 V. The load rises in 2.1 to 2.3 us and falls in 1.2 to 3.3 us.
   * - R3
     - The spread of node voltages through the function run was 3.98 V at
       ff_hot, from floating middle nodes in ldo_bias and kicked latch
       nodes in ldo_test.
     - Middle-node holds, slow current-starved enables, a defined level for
       every cut line while disabled, and slower logic edges into the
       level shifters.
     - Row ``device_voltage``: 3.621 V at ff_hot, 3.320 V at tt. Not met,
       because at ff_hot any kick past a rail counts. It stands in
       ``signoff/pending``.

