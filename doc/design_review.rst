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
     - Phase margin at least 50.7 degrees over all 600 points (ff_hot,
       1.6 V, sample 3) and undershoot 22.3 to 39.2 mV, on the extracted
       core (CI run at commit c5c7892). The load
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
       GATE), aimed at the phase margin row with the test buffer on, which
       has no mismatch samples and so costs 6 runs in place of 60.
     - The fault's build draws and extracts the patched copy again, since
       the layout takes its nets from the schematic. The CI run at commit
       a416934 caught it on the main phase margin row: 40.3 degrees at tt,
       3.6 V, sample 6, with 90 of 300 points under 45, on the extracted
       core. On the row with the buffer on, ``signoff sim ... stability
       --at tm1=0.9`` of the patched copy gave 40.6 to 45.0 degrees at the
       three corners (commit 26ba550), and the CI run at commit 4f18d5c
       caught it there at 40.6 degrees (tt, 3.6 V).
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
       1.6 V (``signoff sim``, no mismatch). Lowest GATE over the sweep
       of VIN 1.6 to 3.6 V and 0 to 3 mA, extracted core at commit ada1441,
       no mismatch: 0.530 V at ss_hot (ss, 125 C, 1.6 V; ``signoff sim
       design/review.toml accuracy --corner ss_hot --samples 0``) and
       0.463 V at ss_cold (``signoff sim signoff/ldo.toml accuracy --corner
       ss_cold --samples 0``), both above the 0.4 V that the pass device
       was sized for.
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
     - Not met: 3.98 V at ff_hot just after EN falls (CI run), 3.621 V
       since the repairs of R3. The cut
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
       --samples 0 -j 1`` at commit 430ac26, schematic core): accuracy
       1.7 s, stability 199.8 s, loadstep 7.2 s, psrr 1.7 s, startup 18.3 s,
       readout 8.7 s, quiescent 3.9 s, buffer_loop 19.5 s, function 8.2 s.
       On the extracted core each run took on average, eight at a time in
       the CI run at commit c5c7892: stability 57 s, startup 50 s, accuracy
       18 s, function 18 s, loadstep 16 s, psrr 15 s, quiescent 7 s,
       readout 5.5 s, buffer_loop 5 s. The stability bench is still the
       long one, with ten 16 us power-up transients a run (R6 below).
   * - 11
     - The buffer's input on VFB eats the phase-margin allowance.
     - low
     - The stability bench runs the whole regulator with ldo_test attached,
       with TM = 00 for the specification's row and TM = 10 for the own row
       ``phase_margin_buffer_on``.
     - ``stability`` at every corner: TM = 00 with 10 mismatch samples,
       TM = 10 without mismatch, both at VIN 1.6 and 3.6 V.
     - In the CI run at commit a1fc222 both modes were in the phase margin
       row, at least 50.7 degrees on the extracted core (ff_hot, 1.6 V,
       sample 3). With TM = 10 in its own row, ``signoff sim ...
       stability --corner tt,ss_cold,ff_hot --samples 0`` gave at least
       53.2 degrees (tt, 1.6 V).
   * - 12
     - Regulation budgeted on loop gain.
     - low
     - EA gain from VFB to GATE of 60 dB or more at every point.
     - ``accuracy`` prints V(VFB) - V(VREF) and V(GATE).
     - Without mismatch, at each corner GATE moves 2.43 to 2.53 V while
       V(VFB) - V(VREF) spans 2.5 to 4.5 mV, a DC gain of 58.8 dB at tt,
       59.7 dB at ss_cold and 55.1 dB at ff_hot on the extracted core
       (``signoff sim signoff/ldo.toml accuracy --samples 0`` at commit
       5f7e719). It was 52 to 55 dB at commit 430ac26. The 60 dB target is
       still missed after three attempts (EA gain, below), while the output
       stays within -0.30 to +0.33% without mismatch.
   * - 13
     - The model lacked node capacitances and the output range.
     - low
     - The model's parameters include stage 1's node capacitance, GATE's
       capacitance and resistance, the capacitances at CBN and CBP, GATE's
       knees at either rail and the output branch's current limit, each
       from a block run at the corner.
     - ``model`` at tt, ss_cold and ff_hot, and at the five crossings.
     - Undershoot within 1.8% at tt (26.6 against 27.1 mV), 3.1% at
       ss_cold (22.6 against 23.3 mV) and 1.9% at ff_hot (37.3 against
       36.6 mV), and within 0.5 to 2.0% at the crossings (``signoff sim
       signoff/ldo.toml model --corner tt,ss_cold,ff_hot`` and ``signoff
       sim design/review.toml model`` at the five crossings, commit
       37b0f2f). Left out, GATE's capacitance moved the ss_cold figure by
       19% and a doubled stage-1 capacitance by 12.5%, on the model alone.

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
     - ``signoff/ldo_core.toml`` runs the load step on the extracted core
       with ldo_pass and ldo_cout in place (SIGNOFF PASS in the CI run at
       commit a416934), and
       the core's layout key in ``signoff/ldo.toml`` puts its extracted
       netlist into every bench of the models configuration, stability
       included.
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

The landed first build was read again as a design review reads it, with
its waveforms and the crossing corners. Each finding below has its fix and
the run that covers it. "CI run" is the ``signoff run`` of both
configurations by ``.ci/run`` on a clean clone at commit c5c7892, on the
extracted core, unless another commit is named. The README's and the
datasheet's tables, the drawn core's among them, are from the CI run at
commit a416934.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - VOUT moved 8.8 to 8.9 mV for 1 mV in series with the gate of XMNF
       and 7.3 to 7.9 mV for 1 mV at XMPF (tt, ss_cold, ff_hot, 1 mA).
       The accuracy row read -1.89% at ss_cold (3 sigma).
     - high
     - Equal 7.5 kohm rppd source resistors on XMNF and its replica XMND
       (gm*R of 1.5), with 42 kohm under the cascode-bias diode XMNCB so
       that VCN and CBN rise by the same 0.11 V and XMNF keeps its VDS.
       The NMOS-side mirror of stage 1 (XMN3, XMNO) at 3.6/4 um and gm/ID
       8 instead of 18. In the layout each fixed device is interdigitated
       with its replica, their sources on tracks of their own, and the
       two source resistors stand ABBA.
     - Gate-offset runs (ngspice on copies of the accuracy deck at 1 mA).
       A mismatch split at ss_cold, 1.6 V, 0 mA: 30 seeds with every group
       but one held at its nominal (``mm_ok=0``). The accuracy rows.
     - XMNF now moves VOUT 2.7 to 3.4 mV per mV, and XMPF is unchanged,
       because GATE must reach 0.39 V below VIN at ff_hot and 0 mA, which
       leaves no room for a resistor at XMPF. Split of the output sigma,
       5.4 mV in all before: input pair 1.8, stage-1 PMOS loads 2.3, their
       PMOS copies 2.3, NMOS-side mirror 2.1 (1.5 after), fixed PMOS 2.3,
       fixed NMOS 1.5 (0.4 after), divider 0.4, the rest under 0.2.
       Accuracy rows: +1.29% at ff_hot and -1.29% at ss_cold at 3 sigma of
       30 samples, against +1.74% and -1.89% before (CI run). The design target of +/-1.7% is met.
       The 60 dB EA gain stays open (three attempts below).
   * - R2
     - The test load switched off in 0.15 to 0.2 us. At TM 11 to 00 VOUT
       reached 1.333 V at ff_hot.
     - high
     - REF follows the load gate down, a near-constant current discharges
       both, and ITN is cut from the fast side of the level shifter.
     - Own row ``tm_edge_peak``, the highest VOUT within 10 us of any TM
       edge, at most 1.32 V, with the lowest printed beside it.
     - Highest 1.251 V at tt, 1.218 V at ss_cold and 1.264 V at ff_hot, and
       lowest 1.167, 1.174 and 1.166 V (CI run). The load rises in 2.1 to
       2.3 us and falls in 1.2 to 3.3 us (function waveforms, schematic
       core).
   * - R3
     - The spread of node voltages through the function run was 3.98 V at
       ff_hot, from floating middle nodes in ldo_bias and kicked latch
       nodes in ldo_test.
     - medium
     - Middle-node holds, slow current-starved enables, a defined level for
       every cut line while disabled, and slower logic edges into the
       level shifters.
     - Row ``device_voltage``.
     - 3.67 V at ff_hot, 3.33 V at tt (CI run at commit c5c7892). Not
       met, because at ff_hot VIN is 3.6 V and any node kicked past a rail
       counts. The largest kick there was D3 of ldo_ea, 70 mV below GND at
       start-up: its row tracks ran beside those of CBN (16 fF) and VCN
       (11 fF), which fall by 1 V while D3 carries no current. With D3's
       tracks between its devices and the GND track the couplings are
       0.9 fF each, D3 goes no lower than -0.14 mV, and the bound is 3.621 V at ff_hot
       (``signoff sim signoff/ldo.toml function --corner ff_hot --samples
       0``, extracted core). What is left are kicks of 10 to 21 mV at the
       test load's gate, the level shifters' latch nodes and ENXB, at
       real device terminals (a latch PMOS sees 3.617 V from source to
       drain). The row stands in ``signoff/pending`` with its best figure.
   * - R4
     - ``make crossings`` named benches that its configuration lacked.
     - medium
     - ``design/review.toml`` holds every sign-off bench, and the target
       runs all nine at the five crossing corners in one ``signoff sim``.
     - ``make crossings`` once, after the circuit changes.
     - ``make crossings`` at commit c5c7892 with the extracted core, no
       mismatch, exit 0 (log in ``build/crossings.log``). Accuracy within
       -0.25 to +0.33%. Phase margin at least 51.0 degrees (ff_hot_low),
       52.5 (ff_cold) and 52.6 (tt_rc_bcs). Undershoot 23.6 to 38.5 mV.
       PSRR at 10 kHz at least 45.3 dB and at 1 MHz 9.6 dB, both at ss_hot
       1.6 V. Start-up peak at most 1.257 V (ff_cold). Readout within
       0.044 mV. Quiescent current up to 106.3 uA (ff_hot_low) and 105.6 uA
       at tt_rc_bcs 3.3 V. Buffer phase margin at least 64.6 degrees.
       Function error at most 0.135%, test load 2.99 to 3.05 mA, TM-edge
       peak at most 1.260 V, device-voltage bound 3.624 V at ff_cold.
       Worse than at the sign-off corners, each a finding: PSRR at ss_hot
       1.6 V (45.3 against 47.1 dB), which is below the PSRR row's 1.8 V and
       still 5 dB above its limit; quiescent current at tt_rc_bcs (105.6
       against 104.2 uA at tt), from the divider's lower resistance at bcs,
       15 uA under its limit; and the device-voltage bound at ff_cold,
       3.624 V, which stands with that row in ``signoff/pending``. No fix
       was made for the first two, since each keeps its margin. After the
       routed logic and the RC on its outputs (commit 37b0f2f), the
       function and model benches ran again at the five crossings
       (``signoff sim design/review.toml function model``): function error
       at most 0.135%, TM-edge peak at most 1.259 V (ff_cold),
       device-voltage bound 3.666 V at ff_cold, where the logic's internal
       nodes sink 66 mV below GND while VOUT decays after EN falls, and
       model error 0.5 to 2.0%. The other benches were not run again.
   * - R5
     - The README showed signoff's worst item, the one nearest either
       limit, so the largest undershoot (33.8 mV) was hidden behind 19.3 mV.
     - low
     - ``doc/results.py`` makes the README's results table from the run's
       values, with each row's lowest and highest value and where each was
       taken.
     - README, from the CI run.
     - Done.
   * - R6
     - The stability bench took about 200 s at ss_cold, since most of its
       40 operating points came from ngspice's transient fallback.
     - low
     - Each operating point starts where a 16 us power-up transient ends
       and is finished by Newton in an S-parameter analysis in the same
       run, whose impedance matrix gives both runs of each Tian probe, so
       10 operating points in place of 40. The buffer-loop, readout and
       PSRR benches work the same way, the load step starts from power-up,
       and a run whose operating point has ENA low or VOUT outside 1.14 to
       1.26 V is void.
     - ``signoff sim signoff/ldo.toml stability --corner ss_cold --samples
       0`` on the schematic core, before and after.
     - 200 s before, 28 s after (commit fcebf7d, schematic core). On the
       extracted core with merged fingers a run takes 44 s at ss_cold.
       The phase margins moved by at most 0.0013 degree. Later the TM = 10
       case left the mismatch run for a row of its own without samples,
       which halved the bench and the rerun by the planted compensation
       fault (five power-up transients a run in place of ten, 43 s to
       about 21 s at tt).

EA gain from VFB to GATE
~~~~~~~~~~~~~~~~~~~~~~~~

The design review's target is 60 dB at every point of the accuracy sweep,
taken as the GATE swing over the span of V(VFB) - V(VREF) without
mismatch. Three attempts are recorded.

- First build: 52 to 55 dB.
- Source resistors on the fixed sink and its replica (kept): 59.3 dB at tt,
  60.7 dB at ss_cold and 55.5 dB at ff_hot on the schematic core; 58.8,
  59.7 and 55.1 dB on the extracted core with the NMOS-side mirror at
  L = 4 um.
- The fixed PMOS source and its replica at L = 7 um as well: 65.3, 67 and
  61.7 dB, but the phase margin at tt fell from 55.1 to 53.1 degrees at
  0 mA and from 58.6 to 52.7 degrees at 3 mA. Not kept. At L = 5 um the
  margin fell by 0.9 to 3.6 degrees. An NMOS buffer at L = 1 um gave no
  gain in accuracy and cost 1.5 degrees. Not kept.

The output accuracy rows are met, so the 60 dB figure stays in
``signoff/pending`` as the design review's own item.

Findings of the third build
---------------------------

The landed third build (drawn and extracted core, Verilog-A model, control
logic through its flow, datasheet) was read again as a design review reads
it. Each finding below has its fix and the run that covers it. Runs named
``signoff sim`` are without mismatch, on the extracted core, at the commit
named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - T1
     - Only one planted fault is in a circuit: ``gate_capacitance_hertz``
       patches the model bench, and no circuit fault runs through the
       model bench.
     - high
     - Own row ``model_undershoot_mv``: the model's own undershoot
       (``model.undershoot_model_mv``) at most 150 mV at tt, ss_cold and
       ff_hot. Planted circuit fault ``ien_width_as_current``: the lower
       device of IEN's source in ``ldo_bias`` (XPE1) typed 5u wide, the
       current of its comment, in place of 20u. Chosen from runs of
       patched copies, since a third of ``ldo_cout``'s units does not
       raise the undershoot.
     - ``signoff sim signoff/ldo.toml model loadstep --corner
       tt,ss_cold,ff_hot --samples 0 -j 3`` on a copy with the patch
       (run folder ``build/t1``) and on the design (``build/t1_clean``),
       circuits of commit 47a0bda, the slips not kept with ``--at
       vdd=1.6,3.6`` as well; the fault alone with ``signoff run
       --only faults -j 3`` on a test configuration in ``build/`` that
       holds only the model bench, this row and this fault.
     - With the fault, model 57.8, 56.9 and 157.6 mV and transistors
       (loadstep bench) 81.3, 54.7 and 783.6 mV at tt, ss_cold and ff_hot.
       At ff_hot VOUT sits at 2.456 V at 0.1 mA in the transistors and at
       1.427 V in the model, so the model follows the slip but not all of
       its size (model row 79.9%). Caught at ff_hot only, 7.6 mV over the
       limit, in 62 s. Without it, model 26.6, 22.6 and 37.3 mV,
       transistors 27.1, 23.3 and 36.6 mV. Slips not kept: 9 of
       ``ldo_cout``'s 27 units, model 20.3 to 35.2 mV and transistors
       20.8 to 34.7 mV at 1.6 and 3.6 V (22.3 to 37.9 mV without the
       slip); 3 units (13.2 pF in the model at tt), 19.9 to 34.2 and 20.3
       to 33.8 mV; units 500 um wide, model at most 45.0 mV; IEN's source
       at half width, model at most 50.3 mV; the PMOS reference diode four
       times as wide, at most 60.9 mV. Narrower IEN sources (2u, 4u), a
       long or narrow IEP sink, a divider tap one unit low and a narrow or
       long pass device sent VOUT towards VIN or stopped the model bench at
       a corner, which is no catch. After the output branch went to
       B = 1.5 (commit 41f08d1) the same fault gives a model undershoot of
       46.5, 39.1 and 138.8 mV, so it is no longer caught and stands in
       ``signoff/pending``. Tried on that circuit with a test configuration
       holding only the model bench and this row: the lower device at 2, 3
       and 4 um (645, 106 and 62 mV at ff_hot, the bench stopped at tt and
       ss_cold on the output branch's knee), the pass device typed
       4800 um wide (76.4, 60.0 and 121.4 mV on the model, 74.2, 59.3 and
       108.4 mV on the transistors), CC1 returned to GATE (85.5, 75.8 and
       111.7 mV on the model, 54.3, 48.8 and 68.7 mV on the transistors),
       the upper device of IEN's source at 8 um wide or 10 um long (at
       most 32.9 and 34.6 mV), and the divider's units typed 380 um long
       (at most 32.7 mV on the model and 35.6 mV on the transistors). Since the model bench also prints the
       model's PSRR, the patched copy's PSRR run does not regulate at tt
       and ff_hot (CI run at commit 0d0fa13).
       Second circuit fault, kept: own row ``model_psrr_1m_db`` (the
       model's PSRR at 1 MHz, ``model.psrr_1m_model_db``, at least the
       stretch row's 20 dB at tt, ss_cold and ff_hot) and the slip
       ``filter_cap_tenth``, XCF in ``ldo_ea`` typed 3.6u by 3.6u in place
       of 36u by 36u. With it the model gives 14.7, 14.9 and 13.8 dB and
       the transistors (psrr bench, 10 mismatch samples at 1.8 and 3.6 V)
       14.1 to 14.9, 14.5 to 15.4 and 13.1 to 14.1 dB at tt, ss_cold and
       ff_hot; without it the model gives 25.8, 24.9 and 25.1 dB (CI run
       at commit a3a54a2, where the fault was caught at all three corners
       as well). Caught at all three corners with ``signoff run
       --only spec,faults -j 2`` on a test configuration holding only the
       model bench, this row and this fault (run folder
       ``build/signoff/fault``), and the patched copy's psrr bench with
       ``signoff sim signoff/ldo.toml psrr --corner C`` on a clone. The
       transfer curves (``psrr.raw`` of ff_hot, 3.6 V, sample 1, of that
       clone and of the CI run at 4aff736) show that the patched copy loses
       the feed-forward's rise near 1 MHz: 13.7 against 24.7 dB at 1 MHz,
       32.3 against 38.6 dB at 100 kHz and 49.7 against 52.0 dB at 10 kHz.
   * - T2
     - ``make sim``, the README's main command, fails on a fresh clone: the
       extracted core is not built, and it asks for the flow's tools.
     - high
     - ``make sim`` builds the extracted core that it needs and checks only
       the tools that it uses; ``.ci/run`` runs ``make sim`` before ``make
       check``.
     - Commits 8dc002d and 72ba20c; ``.ci/run``.
     - Tested on a fresh clone with an empty HOME.
   * - T3
     - The CC1/CC2 split ignores body effect: the buffers' sources conduct
       gm + gmb, 366 and 326 uS at tt, not the 305 and 230 uS used.
     - medium
     - Split by gm + gmb at the buffers' sources, CC2 from 7 to 8 units
       beside CC1's 9. The later output branch at B = 1.5 keeps the same
       ratio in 11 and 10 units.
     - ``signoff sim signoff/ldo.toml stability loadstep fast_loadstep
       --samples 0 --schematic``, before and after, without the cascode
       filter.
     - Worst phase margin 55.4 to 55.0 degrees at tt and 56.6 to 57.5
       degrees at ff_hot. Undershoot 23.3 to 22.5 mV at tt and 31.4 to
       30.3 mV at ff_hot. The ss_cold stability runs did not converge with
       CC2 at 8 units and no filter (see the review of the cascode filter
       below).
   * - T4
     - The start-up settling row took its final level at 40 us, the end of
       the window that it judges.
     - medium
     - Final level is the average of VOUT from 60 to 80 us, with the
       transient to 80 us; row and limit unchanged.
     - ``startup``, commit d1da2a3; ``signoff sim signoff/ldo.toml startup
       --corner tt,ff_hot --samples 0 --at vdd=1.6`` and the same at
       ``vdd=3.6``, commit 895e85a.
     - Late error 3.2e-5% at tt, 1.6 V; 3.65e-6% at tt, 3.6 V; 9.26e-6% at
       ff_hot, 1.6 V; 3.75e-5% at ff_hot, 3.6 V. Final level 1.1978,
       1.2008, 1.1993 and 1.2039 V in the same order.
   * - T5
     - Document figures that did not match their runs: the datasheet's
       readout prose, the run credited for the drawn core, and finding 5's
       gate level at ss_hot.
     - low
     - Text from the run of the tables.
     - Datasheet, README, this table; ``signoff sim design/review.toml
       accuracy --corner ss_hot --samples 0``.
     - The readout prose gives -3.44 to 3.22 mV, as the table (CI run at
       commit a416934). The drawn core's results are credited to the CI
       run at commit a416934 in the README, the datasheet and this file.
       Finding 5 gives 0.530 V at ss_hot and 0.463 V at ss_cold (commit
       ada1441).
   * - T6
     - The device-voltage figure counted node pairs that no device spans;
       a level-shifter latch PMOS saw 3.615 V at ff_hot.
     - medium
     - Each device's own largest terminal-to-terminal voltage, from the
       function run and its netlist, with the node spread beside it.
       Crossed cancelling capacitors of about 10 fF in ``ldo_test``'s
       latch (ON to IN, OFF to INB).
     - ``signoff sim signoff/ldo.toml function --corner tt,ss_cold,ff_hot
       --samples 0``, commit 47a0bda (``doc/failures.rst``); ``function
       --corner ff_hot --samples 0`` again at commit cfe7818.
     - The latch fell from 3.615 to 3.605 V. The row is still missed, at
       3.620 V at ff_hot: the test load's keeper switch XNKS, gate to
       drain, as the load gate kicks 20 mV under GND at the TM0 edge
       (ENXB of ``ldo_bias`` 16 mV over VIN at the enable edge gives
       3.616 V), with the node spread of 3.625 V beside it. It stays in
       ``signoff/pending``.

Review of the cascode filter
----------------------------

PSRR at 1 MHz was 12.4 to 13.7 dB, because VCP, the gate bias of the
PMOS current buffer XMPC, follows VIN at every frequency. Above the loop's
crossover GATE is then held to VOUT while VIN moves, so VIN's ripple lands
on the pass device's VSG. The change puts a low-pass filter between VCP
and the gates of XMPC and its replica XMPRC (XRF1 and XRF2 in rhigh, about
500 kohm in all, and XCF, a 2 pF cap_cmim to GND). Above the filter's pole
XMPC's gate stays still, CBP can no longer follow VIN through CC2, and the
ripple that XMPF and XMPO carry flows through XMPC into GATE, so GATE
follows VIN. There is no new pass device and no follower in the gate path,
the filter carries no current, and XMPU still pulls GATE itself to VIN when
disabled. The same change splits CC1 and CC2 by gm + gmb at the buffers'
sources (CC2 from 7 to 8 units).

The plan was read by one reviewer who had the specification and the plan
only. The reviewer ran an ngspice model of the PMOS half of the output
branch with sizes of their own, and XRF with XCF alone, but no loop or
mismatch run. In that model the gain comes mostly from taking VIN's ripple
off CC2 rather than from the output resistance of XMPF and XMPO. Its
filter pole is 136 kHz at typical, 85 kHz at wcs and -40 C, and 254 kHz at
bcs and 125 C. "Extracted core" below is ``signoff sim signoff/ldo.toml
BENCH --samples 0`` on the drawn core at commit a3067a3, with the other
blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Failing case
     - Severity
     - Test or run
     - Result
   * - P6
     - Wiring or junction capacitance from CBP to VIN, IEP or D2 adds to
       the ripple current into GATE directly, so the schematic's figure
       can fall below 20 dB once drawn.
     - medium
     - ``signoff sim signoff/ldo.toml psrr --corner tt,ss_cold,ff_hot
       --at vdd=1.8,3.6 --samples 10``, extracted core. Coupling
       capacitances read from the extracted netlist.
     - 22.3 to 24.9 dB at 1 MHz over the 60 runs, against 12.4 to 13.7 dB
       before. CBP couples 32 fF to VIN, 8.5 fF to IEP and 0.7 fF to D2.
   * - P7
     - At enable XMPC stays off until VCPF has fallen by about a threshold,
       up to 2.6 us at wcs and -40 C, while the NMOS buffer alone pulls
       GATE down and VOUT may pass 1.32 V at 0 mA and 3.6 V.
     - high
     - Start-up bench (enable at 0 mA, VIN 3.6 V, and IBIAS 10 us late),
       extracted core. ss_cold has wcs resistors, ff_hot bcs.
     - Peak 1.241, 1.249 and 1.223 V at tt, ss_cold and ff_hot, and 1.253 V
       with IBIAS late (ss_cold). Within 2% of final from 20 us, with a
       late error under 0.0002%. Not a risk in the circuit because VCP
       and VCPF are both held at VIN while disabled and fall together
       with the bias.
   * - P8
     - VCPF is a high-impedance node near the crossover, and the buffers'
       gm ratio moves with load and corner, so the phase margin at 0 mA
       (52.7 degrees worst before) can fall.
     - high
     - ``signoff sim signoff/ldo.toml stability --at vdd=1.6,1.8,3.6
       --samples 0``, 0 to 3 mA with the test buffer on, extracted core.
       The sf and fs corners are not among the project's corners and
       were not run.
     - Worst 56.0 degrees (tt, VIN 1.6 V), against 52.7 degrees before.
   * - P9
     - Fast VIN steps and TM edges take CBP away from VIN faster than the
       filter can follow, so XMPF and XMPO may leave saturation.
     - medium
     - Function bench (every TM edge), extracted core.
     - Highest VOUT within 10 us of a TM edge 1.265 V (ff_hot), lowest
       1.162 V.
   * - P10
     - XRF's noise, about 95 nV/rtHz on VCPF below the pole, reaches GATE
       through CC2.
     - low
     - Noise bench at tt, and the same deck with the ``.noise`` summary of
       every device's share from 100 Hz to 1 MHz, extracted core.
     - XRF1 and XRF2 give under 0.05% of the output noise power. The
       output noise is 160.1 uVrms at tt, against 161.4 uVrms before.
   * - P11
     - PSRR peaking between 1 and 10 MHz.
     - low
     - PSRR bench swept to 10 MHz at 3 mA, three corners, extracted core
       (the datasheet's PSRR curve).
     - No peak. The rejection holds a shoulder of 22 to 25 dB up to about
       1.3 MHz and falls to about 9 dB at 10 MHz (``make plots`` at commit
       e445924, the datasheet's PSRR curve).
   * - P12
     - In a fast VIN ramp with EN high XMPC's gate lags near GND and its
       VSG approaches VIN.
     - low
     - Device-voltage row through the function run, extracted core.
     - Worst device 3.620 V at ff_hot as before (the test load's keeper
       switch). No device of ldo_ea is among the five worst.
   * - P9, P12
     - Fast VIN steps.
     - medium
     - ``line_step`` bench, 1 to 100 us edges, 0 and 3 mA, commit 61cdf59.
     - Within 2% from 30 us edges; 1 us edges: 0.74 to 2.55 V, devices to
       3.612 V (0 mA).
   * - P13
     - VCPF is high impedance, so its wiring must keep clear of GATE and
       VIN, and XCF's Metal5 plate must be on GND.
     - low
     - Extracted netlist of the drawn core.
     - XCF's Metal5 plate is on GND. VCPF couples 1.2 fF to GATE, 11.8 fF
       to VIN and 11.5 fF to ENA, against its 2 pF.

The split of CC1 and CC2 by gm + gmb was run on the schematic core without
the filter, before and after (``signoff sim signoff/ldo.toml stability
loadstep fast_loadstep --samples 0 --schematic``). The worst phase margin
moved from 55.4 to 55.0 degrees at tt and from 56.6 to 57.5 degrees at
ff_hot. The ss_cold stability runs with CC2 at eight units and
no filter did not converge ("Too many iterations without convergence"
twice), so that corner has no figure. The load-step undershoot moved
from 23.3 to 22.5 mV at tt and from 31.4 to 30.3 mV at ff_hot, and the
fast load step's excursion from 110.9 to 108.4 mV at ff_hot, VIN 1.6 V.

The output branch was then changed for noise (B = 1.5 and stage-1 loads at
L = 2 um, with CC1 and CC2 of 11 and 10 units, see the design failures).
On the extracted core without mismatch at commit 41f08d1 (``signoff sim
signoff/ldo.toml BENCH --samples 0``) the worst phase margin is 50.1
degrees (ss_cold, VIN 3.6 V, 3 mA), PSRR at 1 MHz 22.9 to 25.3 dB at each
corner's VIN, the start-up peak 1.265 to 1.284 V and the highest VOUT
within 10 us of a TM edge 1.248 V.

``make crossings`` ran once after these changes (commit 0d0fa13, extracted
core, no mismatch, exit 0), with the fast load step and noise benches
added to its list. Over the five crossings the output error stays within
-0.24 to +0.24%, the phase margin at least 49.9 degrees (ff_cold), the
undershoot 17.7 to 29.1 mV, the fast load step 54.9 to 93.0 mV, PSRR at
10 kHz at least 50.5 dB, and PSRR at 1 MHz 21.1 to 26.1 dB except at
ss_hot with VIN at 1.6 V (19.4 dB), where the stretch row does not apply.
The output noise from 100 Hz to 1 MHz is 94.9 to 154.4 uVrms, the
start-up peak at most 1.283 V, the quiescent current up to 110.5 uA
(ff_hot_low), the model within 1.1 to 1.6% of the transistors, and the
worst device 3.622 V at ff_cold (XNKS, as at ff_hot).
