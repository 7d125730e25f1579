Design failures
===============

Each entry is a failure met in simulation, its cause and the fix that went in.

Error amplifier and compensation
--------------------------------

- **Phase margin 21 to 26 degrees at 1.6 V and 1 mA, 22 degrees at 0 mA.**
  The local loop through the pass device, CC and the current buffers crossed
  at 20 to 30 MHz, above the buffers' own pole at gm/CC. The error amplifier
  also had too much gm for the CC it drove. Fix: a fixed 20 uA in both
  buffers on top of the mirrored signal current, a lower-gm input pair, and
  CC1 + CC2 of 1.74 pF.
- **Operating point latched with VOUT at 0 V.** VCN was too low for the NMOS
  buffer to carry what its sinks demanded, so CBN collapsed and GATE could not
  be pulled down. Fix: cascode bias diodes at gm/ID 5 to 6, one Vdsat above
  and below the buffers' gates.
- **Output 40 to 200 mV off the 1.2 V target.** The fixed source and sink work
  at 0.2 V while their reference diodes sat at VGS, and the mismatch of
  channel-length modulation on 20 uA was referred to the input. Fix:
  wide-swing cascoded references (MNBC, MPBC, MP1C to MP3C) that hold the
  reference devices at the output's VDS.
- **Error amplifier gain of about 40 dB, 25 mV of line error.** The NMOS
  mirrors at L = 1 um had too little output resistance at VDS 0.2 V. Fix: the
  NMOS mirror family at L = 2 um with widths doubled.
- **Output sigma of 2% under mismatch at every corner.** The fixed source
  and sink came from the independent bias currents IEN and IEP, and their
  difference was supplied by the input pair at about 27 uS (1% of MNF's width
  moved VOUT by 8.7 mV). Fix: the sink copies a replica of the fixed source,
  both in large long devices (700 and 2000 um2), at 14 uA. The output sigma
  at tt fell from 2.52% to 0.36% (15 seeds, standalone ngspice runs of the
  whole regulator).
- **The replica's diode as a self-cascode sat in triode.** The sink came out
  40% high and stage 1 railed. Fix: the diode cascoded by VCN, as XMNB.
- **A fixed current of 5 uA took the 3 mA margin to 43.5 degrees.** Fix:
  14 uA with the NMOS buffer widened to 24 um.
- **Input pair tail in triode (0.04 V at ss, -40 C, 1.6 V).** A 6/7 pair
  needed 0.95 V of VGS at a 1.0 V common mode. Fix: a 16/4 pair at 2 uA a
  side on a 4 uA tail, which leaves 0.19 V across the tail.

- **The fixed PMOS source and its replica at L = 7 um cost up to 6 degrees
  of phase margin.** Doubling their length cut their share of the output
  sigma from 2.3 to 0.8 mV and raised the EA gain above 60 dB at every
  corner, but at tt the margin fell from 58.6 to 52.7 degrees at 3 mA
  (``signoff sim ... stability --corner tt`` with and without the change).
  The cause was not isolated. Fix: the PMOS pair stays at 3.5 um, and the
  output offset is cut on the NMOS side instead.
- **An NMOS buffer at L = 1 um cost 1.5 degrees and gained nothing in
  accuracy.** Reverted.

- **PSRR at 1 MHz of 12.4 to 13.7 dB against the 20 dB stretch row.** The
  PMOS buffer's gate bias VCP follows VIN at every frequency, so above the
  crossover CBP followed VIN through CC2 while GATE stayed near its level,
  and VIN's ripple landed on the pass device's VSG. Fix: XMPC and XMPRC take
  their gate from VCP through a 500 kohm rhigh and 2 pF filter, so above
  about 140 kHz the ripple carried by XMPF and XMPO flows into GATE. 22.3 to
  24.9 dB over 10 mismatch samples at three corners, VIN 1.8 and 3.6 V, on
  the extracted core.
- **Output noise of 161 uVrms at tt from 100 Hz to 1 MHz against a target of
  100 uVrms.** XMPF, XMPR and the source resistors of their NMOS copies gave
  about two thirds of the power, referred to the input through the input
  pair's gm times the output branch's mirror ratio B, which was 1. Attempts,
  each with ``signoff sim signoff/ldo.toml noise stability fast_loadstep
  --samples 0 --schematic`` at tt, ss_cold and ff_hot (noise at tt, worst
  phase margin of the three corners):

  - B = 2 from a wider XMPO and XMNO: 104.5 uVrms, 36.7 degrees at 0 mA.
  - Fixed currents halved to 7 uA: 119.5 uVrms, 49.2 degrees.
  - Both: 90.2 uVrms, 35.6 degrees.
  - B = 2 with CC doubled: 100.7 uVrms, 35.5 degrees at 3 mA. The margin at
    0 mA recovers with CC and the margin at 3 mA falls with it.
  - B = 2 from a wider XMPO and XMNO with CC of 22 and 26 units: 103.4 and
    102.6 uVrms, 47.3 and 43.1 degrees.
  - B = 1.5 with CC of 17 and 21 units: 121.4 and 119.8 uVrms, 46.4 and 49.1
    degrees.
  - B = 2 from stage-1 loads of half the width: 100.1 uVrms, 39.5 degrees.
  - B = 2 with the input pair twice as wide: 84.7 uVrms, 38.8 degrees.
  - B = 2 with the stage-1 loads at L = 2 um and CC from 22 to 26 units in
    five splits: 96.6 to 97.4 uVrms, worst margin 43.1 to 45.9 degrees,
    which leaves nothing for mismatch.
  - B = 1.5 with the loads at L = 2 um and 21 units of CC (kept): 114.8
    uVrms, 49.3 degrees.

  The noise row stays open with the kept circuit's figure. The quiescent
  budget would allow a larger B, but each step of B costs phase margin that
  this compensation can't return.
- **The fast load step passed 1.32 V at ff_hot, VIN 1.6 V (120.6 mV).** The
  buffers' fixed 14 uA limited GATE's slew. The B = 1.5 output branch above
  brings more of the input pair's signal current to GATE and took the
  excursion to 93.0 mV, with no boost.

Start-up
--------

- **Output peak 2.33 V at tt.** While disabled, CBP floated down to 0.5 V,
  and at turn-on CC2 was charged from GATE through the PMOS buffer, which
  pulled GATE down 1.4 V. Fix: CBP held at VIN and CBN at GND while disabled.
- **Output peak 1.56 V at ff_hot.** The cascoded diode of the NMOS-side
  mirror (MN3C) stayed off until VCN came up, so D3 rose to 1.45 V and the
  sink pulled GATE down. Fix: MN3 as a plain diode, with MNO 5% wider to make
  up its channel-length loss at 0.2 V. A first try that brought IEP up before
  IEN raised the peak to 3.3 V and was reverted.
- **A self-cascoded MN3 moved the output 2 to 7% high.** The upper device put
  the lower one into triode. The plain diode above was kept instead.

- **Clamps on ITN and ITP while disabled stopped the function transient.**
  A PMOS to VIN and an NMOS to GND in ldo_bias, meant to keep the cut test
  bias lines inside the rails, made the transient fail at the TM = 01 edge at
  ff_hot. They were removed at first. Put back once the start-up step and the
  operating-point fallback below were in place, the same two keepers (1/0.5,
  gated by ENA and ENB) run at every corner, and ITN now ends 0.09 V above
  VIN at ff_hot instead of 0.37 V. They are now pairs of 0.5/0.5 devices,
  one on ENX or ENXB and one on ENA or ENB, as the middle-node holds below.
- **The load switch's level shifter took its low node 0.5 V below GND.** When
  the load turns off, the shifter's ON node falls 3.6 V in about 2 ns, and
  the gate-drain capacitance of the weak latch PMOS kicks the undriven OFF
  node down with it, so that PMOS saw 4.1 V from gate to source at ff_hot.
  A 4/2 PMOS gate capacitor from each latch node to VIN, full while its
  node is low, only halved the kick, to 0.28 V. Fix: the gate capacitors
  grown to 12/6 and 600 fF on LOAD_ON and BUF_ON, which slow the logic's
  edges to a few ns. The latch nodes now stay within 17 mV of the rails at
  ff_hot. A cross-coupled NMOS hold on each latch node kept them within
  8 mV, but with it readout had no operating point at ss_cold, 3.6 V.
- **The self-cascode middle nodes of ldo_bias floated while disabled.** Both
  devices of each pair turned off together, and the gate's swing kicked the
  middle node 0.1 V above VIN and 0.3 V below GND. Fix: two holds on each
  middle node, one on ENX or ENXB that closes before PG and NG move at EN
  low, and one on the slow ENA or ENB that opens after the node's current
  flows at EN high.
- **Enables switched in nanoseconds kicked every node that they released.**
  With the test lines and middle nodes held, the bound was still 3.87 to
  3.98 V, from nodes of ldo_ea, ldo_bias and ldo_test let go by the fast
  edges of ENA and ENB with no current flowing. Fix: ENA and ENB
  current-starved into 1 pF each, so they ramp in 3 to 5 us, and each level
  that the enabled state holds carries 0.25 uA. The bound fell to 3.621 V
  at ff_hot (``signoff sim signoff/ldo.toml function --corner ff_hot
  --samples 0``).
- **A level shifter's latch PMOS saw 3.615 V with VIN at 3.6 V.** Judged
  per device rather than by the spread of all nodes, the latch of the test
  buffer's level shifter kicked its low node 15 mV under GND as the other
  node fell by VIN: the weak PMOS whose gate is the low node couples about
  1.5 fF of that fall into it. Fix: a 10 fF capacitor from each latch node
  to the shifter input that moves the other way a few ns earlier (ON to IN,
  OFF to INB), which cancels the kick; 5 fF left 7 mV. The latch's worst
  device fell to 3.605 V, now from its high node 5 mV over VIN at disable.
  Still open: the test load's gate 20 mV under GND at the TM0 edge (3.620 V
  across the keeper switch XNKS) and ENXB of ldo_bias 16 mV over VIN at the
  enable edge, so the row stays pending (``signoff sim signoff/ldo.toml
  function --corner tt,ss_cold,ff_hot --samples 0``, the extracted core
  at commit d1da2a3 with this change).
- **The slow enables released IEN before VCN was up.** IEN rose to 2.2 V,
  VCP fell to 0.8 V and then kicked D2 in ldo_ea 60 to 140 mV above VIN, and
  in one version GATE fell to 0 V and VOUT went to VIN for 5 us. VCN comes
  from IEP, whose 6 pF node settles about 0.7 us after NG rises. Fix: PG
  falls on ENX, ahead of both slow enables, and NG is held by a long switch
  until ENB is near 1.25 V, about 1 us before ENB lets go of IEN.
- **At EN low, ENB cut the bias of ldo_ea before ENA turned the pass device
  off.** For about a microsecond GATE was driven by a half-biased stage 2,
  and VOUT rose to 1.87 V. Fix: each main pull-up of ENA and ENB is gated by
  the other enable, so ENB falls first at EN high and ENA falls first at EN
  low.
- **A hold of the PG diode's middle node to PG multiplied the PMOS copies.**
  With the middle node at PG, each upper device mirrored the lower one at
  16 times its ratio, 40 uA went into NG, and VOUT went to VIN at start-up
  and after EN fell. Fix: every PMOS-side hold goes to VIN.
- **IEP floated near 3.0 V while disabled.** VCN then held the NMOS buffer
  of ldo_ea on, GATE sat 0.17 V below VIN, and VOUT was still 25 to 33 mV
  at the end of the 20 us disable at ff_hot. Fix: a weak keeper from IEP to
  VIN on ENA, weaker than the 5 uA sink. A switched keeper on ENX, or a
  long one, kicked IEP 15 mV above VIN through its 26 fF gate, and a
  diode-connected one did not lift the 6 pF node in 20 us.

Convergence
-----------

- **Start-up and function transients at tt stopped with "timestep too
  small" at VREF** after the output branch went to B = 1.5. An abstol of
  0.1 pA cleared the runs without mismatch, but one start-up run of 30 at
  ff_hot (sample 5) still stopped in the CI run at commit e7750b7, and with
  rshunt of 1 Tohm added the function run at the ss_hot crossing stopped at
  the TM0 edge. rshunt of 100 Gohm ran all four of those decks but broke
  the stability bench's S-parameter loop probe at every crossing corner.
  trtol of 1 (7 by default) in every configuration ran all four decks, but
  then the accuracy bench's transient operating point failed at the ff_cold
  crossing. Fix: abstol of 0.1 pA in every configuration, and trtol of 1 in
  the start-up and function decks alone. The model bench's core sweep
  stalled in its first step for the same circuit while it held GATE at its
  bias level with VIN still at 0 V. GATE now rises with VIN.
- **The stability bench did not converge at ss_cold with CC2 at eight units
  and no cascode filter** ("Too many iterations without convergence", the
  schematic core, twice). That circuit was never kept, and the circuit with
  the filter converges at every corner.
- **The DC operating point failed in 16 of 90 accuracy runs at ss_cold.**
  With ldo_test removed every run converged. The test load's reference REF
  and the load gate had no defined DC level while the load was off. Fix: an
  NMOS that holds REF at GND while LOAD_ON is low. One run of 90 still fails.
  That hold went with the constant-current off-ramp of the test load, and a
  switched keeper on the load gate took its place (test block).
- **About one operating point in ten failed in some stability runs at
  1.6 V, and a few readout, load-step and accuracy runs had none.** In each
  the Newton iteration ran away inside the divider's rppd units (their
  internal node reached the model's 9.9e9 V warning) and every node became
  NaN. With ideal resistors in place of the rppd units the same run
  converged. Nodesets at the regulated state doubled the failures, and
  `rshunt` moved them between samples. Fix: gmin of 1e-11 S, which halved
  them, and, where Newton, gmin and source stepping all fail, ngspice's
  transient operating point in 10 ns steps for 40 us with the sources on
  from the start (`optran` in the start-up file of the sign-off
  configuration). In 5 ns steps that transient itself stopped ("timestep
  too small") in one stability run at ff_hot, 1.6 V, and 2 ns steps were
  too slow for CI; 10 ns steps converged in every run. Forced on a run that
  converges anyway, the transient gave the same readout error to 1 uV and
  the same undershoot (ngspice on copies of the sign-off decks). The
  sign-off run notes each bench in which the fallback was used.
- **One or two of the 60 load-step runs of the drawn core had no operating
  point once its three rppd resistors were drawn.** Newton ran away in the
  divider's rppd units, as above, and the transient fallback then stopped
  ("timestep too small") at ss_cold and ff_hot. Which samples failed changed
  with every change to the extracted netlist: resistor dummies of plain poly
  in place of shorted rppd units only moved the failure to two other
  samples. A first fix gave the core configuration's fallback transient
  5 ns steps, in which each failed run converged. Fix: the load-step bench
  now starts from power-up with every node at zero, steps the load after
  24 us at 0.1 mA, and needs no operating point at all. At ss_cold and
  ff_hot, 1.6 and 3.6 V, without mismatch, it gives the undershoot of the
  old bench to 0.6% in 10 ns steps (``signoff sim signoff/ldo.toml loadstep``
  on the extracted core, old and new bench), and VOUT moves by less than
  10 uV between 26 us and the step.
- **The first operating point of the accuracy sweep failed in 3 to 10 of 30
  mismatch samples at ss_cold** once the sink's source resistors were in.
  Newton and gmin stepping ran away in the divider's rppd units at
  VIN 3.6 V, and the fallback transient, which starts with every source at
  full value, stopped ("timestep too small") in its first nanosecond. It
  never failed from 1.6 V in the same samples. Fix: VIN rises from 1.6 V in
  the sweep. All 90 runs of the accuracy rows then gave a value
  (``signoff sim signoff/ldo.toml accuracy --samples 30`` at the three
  corners, schematic core, commit 4049725).
- **Most operating points of the stability bench at 1.6 V came from the
  transient fallback, so the bench ran 200 s at ss_cold.** Newton from zero
  never converged in this circuit. The kit's PSP and r3_cmc models limit no
  voltage step, and within ten iterations nodes of the error amplifier and
  the bias block stood at tens to thousands of volts. Gmin stepping starts
  with 1 mS on every node, where the output sits at 0 V with the test
  load's reference pulled up, and has to creep across to the regulated
  solution near 0.4 uS (about 50 small steps in a run traced at ss_cold,
  1.6 V, ngspice on a copy of the sign-off deck). It gave up at 22 of the
  40 operating points at tt and at 28 at ss_cold, 1.6 V (``signoff sim
  signoff/ldo.toml stability --corner ss_cold --at vdd=1.6,3.6 --samples
  0`` and the same at tt, at commit 3c963d0). Damped Newton steps
  (``nodedamping``) did not help. Fix: in ``stability``, ``buffer_loop``
  and ``readout`` each operating point starts where a 16 us power-up
  transient ends and is finished by Newton in the analysis that follows it
  in the same run. The two loop benches use ngspice's S-parameter analysis,
  whose impedance matrix gives both runs of a Tian probe from one operating
  point, so the stability bench needs 10 operating points instead of 40;
  the readout bench runs a noise analysis at one frequency for its
  operating point alone. Each of the three benches voids its run when an
  operating point has ENA low or VOUT outside 1.14 to 1.26 V. Against the
  old benches (each at tt, ss_cold and ff_hot, 1.6 and 3.6 V, without
  mismatch and with three samples at ss_cold and ff_hot, at commit 3c963d0
  and in a draft that stepped its power-up at 10 ns and was not merged)
  phase margin moved by at most 0.0013 degree, the buffer's loop gain by
  0.0001 dB and the readout error by 0.86 uV, and only where the old
  operating point had been a transient one.
- **The power-up transient stalled ("Too many iterations without
  convergence"), which voids the run.** A sink on the output, on from the
  start, dragged the unpowered output to -0.7 V, and 6 of 180 power-ups at
  ss_cold stalled. With EN high while VIN ramped, both latch nodes of the
  test buffer's level shifter rose with VIN and hung between their states.
  Fix: EN rises at 3 us, once VIN is up, as in the start-up bench, and the
  load steps in from 10 to 11 us. With that, steps of at most 20 ns still
  stalled 2 of 100 readout power-ups at ff_hot, 1.6 V, in drafts of the
  bench run with other mismatch seeds, and steps of at most 10 ns stalled
  none of 320. The benches keep 20 ns, because 10 ns doubles the steps of
  their power-ups and CI's CPU time already stood at 189 of its 200
  minutes; no power-up stalled in the 60 stability, 180
  readout and 6 buffer-loop runs of CI at commit c5c7892, and a stall
  voids its run, so it fails CI rather than passing it.
- **The accuracy sweep lost its operating point when VIN jumped back from
  1.6 to 3.6 V** at each new load. Fix: the load is the inner sweep, so VIN
  moves by 0.1 V at each restart.
- **A start-up transient stopped at the arrival of IBIAS ("timestep too small"
  at vref).** Fix: 1 pF at the VREF pin in every testbench, as the pin and
  wire of the source.
- **The function transient at ff_hot stopped at 80.107 us ("timestep too
  small" at vref) for some sizes of the IEP keeper.** It stopped with
  0.3/10, 0.3/16 and 0.3/20 um and runs with 0.4/20 um, which was kept. At
  ss_cold it stopped at 80.06 us with a 0.3/20 clamp in ldo_test and runs
  with 0.3/1. The cause is not known, so a change anywhere can bring it back.
- **Operating points fail again in a few percent of mismatch samples.** With
  the slow enables and the test-load changes, 5 of 30 accuracy samples
  fail at ss_cold (every method, then the transient fallback, "timestep too
  small"), against none of 30 before, and buffer_loop has none at ss_cold,
  3.6 V. Every sample converges at tt and ff_hot. Each failure ends with the
  divider's rppd units singular in gmin stepping, and the fallback then
  stops at once. Which samples fail moves with any change of the netlist,
  even a capacitor. The same buffer_loop deck converges in 23 s with the
  fallback run from zero (``optran 0 0 0 10n 40u 0``), but with that setting
  every accuracy sweep failed, so the setting was left as it is. Not fixed.

- **With the drawn core every bench ran four to five times slower.** The
  extracted netlist holds each finger as a device of its own, 248 PSP
  devices where the schematic core has 43, and one stability run took
  171 s against 37 s with the fingers merged (ngspice on copies of one
  sign-off deck). Fix: ``layout/fingers.py`` merges the parallel fingers
  of Magic's extraction and keeps every wiring capacitor. On the same
  mismatch-free runs at tt the phase margins agree within 0.1 degree and
  the undershoots within 0.3%.
- **4 of the 60 PSRR runs had no operating point on the extracted core.**
  Newton, gmin and source stepping failed as in the other benches, and the
  fallback transient stopped ("timestep too small"). Fix: the PSRR bench
  powers up in a 16 us transient and takes the transfer from VIN to VOUT
  from a noise analysis with VIN as its input, which follows the transient
  in the same run. Without mismatch it gives the old bench's figures to
  0.001 dB at the three corners, 1.8 and 3.6 V.
- **The planted compensation fault no longer reached the simulation once
  the core was drawn.** The patch changes the schematic, the extracted
  netlist no longer matched it, and all 60 runs of the phase margin row
  were void. Fix: the fault's build draws and extracts the patched copy
  again (``make extract``), since the layout script takes its nets from
  the schematic.

Bias block
----------

- **ENA followed VIN up to 1.2 to 1.4 V at power-up with no IBIAS.** Below
  about 1.3 V of VIN the long-channel pull-up could not lift NOBIAS. Fix:
  cmim from NOBIAS (about 100 fF) and ENB (about 55 fF) to VIN.
- **No operating point at ss, -40 C, 3.6 V with no IBIAS and EN low.** Every
  node current was in femtoamps. The block's own DC test decks use
  `rshunt=1e12`. The circuit was left unchanged.
- **The first bias-detect pull-up was far too strong.** A single 0.5/20 PMOS
  gave 2.3 to 3.6 uA at 3.6 V. Fix: four in series, under 0.92 uA against a
  5 uA pull-down.
- **A fast RX kicked the NOR below it 3 V below GND.** The node between the
  NOR's series PMOS followed RX's 3.6 V fall through the gate capacitance.
  Fix: NOBIAS on the VIN side of the series pair, so that node is held,
  55 fF on RX, and a 5/0.5 receiver device whose smaller gate couples less
  of EN's edges into RX.
- **A current limit on the receiver broke the operating point.** A 5 uA
  copy of IBIAS below XMR made every DC method and the transient fallback
  fail in readout at ss_cold, 3.6 V; above XMR it coupled RX's swing into
  IBIAS. It was removed.
- **A 1 uA pull-up on PG failed the operating-point transient.** PG could
  not follow the step of VIN at the start of that transient, every PMOS copy
  turned fully on, and readout at tt and ss_cold, 3.6 V had no operating
  point. Fix: 1 pF of cmim from PG to VIN. An rppd RC that slowed ENXB had
  the same effect on Newton and was replaced by a weak inverter.

Test block
----------

- **The 600:1 load mirror came out 5 to 7% low.** The unit and load fingers
  differed (4 um against 10 um). Fix: load fingers of the same 4 um.
- **The ITN switch dropped 0.3 V at ss, -40 C, 1.6 V.** The PMOS body effect
  with its well on VIN. Fix: a 10 um switch with its well on ITN.
- **Load off-ramp too fast with a hard pull-down, and a µA tail without one.**
  Fix: a weak 0.15/40 pull-down gated at VOUT level, giving a 1.4 to 1.7 us
  fall.
- **VOUT reached 1.333 V at ff_hot when TM went from 11 to 00.** REF was
  shorted to GND, the load gate decayed exponentially through the 90 kohm
  ramp resistor, and the 3 mA collapsed in 0.15 to 0.2 us. Fix: the
  reference cascode XNCR opens with LOAD_ON, so REF follows the gate down,
  and a 1/20 NMOS at VOUT (XNFALL) discharges both at about 1.4 uA. The
  current now falls in 1.5 to 1.6 us (90 to 10%) and rises in 2.1 to 2.3 us,
  and VOUT stays within 1.176 to 1.244 V within 10 us of every TM edge.
- **ITN charged the load gate after XNCR opened.** The latch's high side
  rises through its weak PMOS in up to 1 us at ss_cold, so ITN kept flowing
  into REF, and the load current rose by 1.7 mA before it ramped down. Fix:
  ITN's switch is driven from the fast side of the latch through an
  inverter.
- **The load gate had no DC path at 0 V while the load was off.** With REF
  no longer held at GND, only XNFALL, whose gate is at VOUT, defined it, and
  1 to 3 of 30 accuracy operating points failed at tt and ss_cold. Fix: a
  switched keeper of a few megohms (a 0.3/100 NMOS with its gate on VIN).
  Switched on its own gate it kicked the load gate 0.14 V low, and its
  floating middle node was driven to 6 V by the model while VIN was under a
  threshold, so it is clamped by a diode. Some accuracy operating points
  still fail at ss_cold (see convergence).
- **The buffer's PBIAS was parked at VIN while off.** At turn-on it fell
  0.7 V before XPT conducted, and kicked NBIAS 15 mV below GND. Fix: the park
  device removed. PBIAS rests a threshold below VIN on its own diode.
- **The logic's sub-nanosecond edges kicked the latch and REF.** An RC of
  100 kohm rppd and 600 fF slowed LOAD_ON and BUF_ON to 60 ns, but then
  readout at ss_cold, 3.6 V had no operating point. Fix: 600 fF on each
  input, which slows the edges to a few ns, and 1 pF of cmim from REF to
  GND. A PMOS gate capacitor from REF to VIN did the same but dragged REF up
  with the step of VIN in the operating-point transient.
- **Buffer phase margin of -10 degrees in its first block deck.** The cmim
  size formula of that deck was wrong, so Cc was missing. Fix: side =
  sqrt(C / 1.5 fF/um2).

Supply moves
------------

- **VOUT out of its band when VIN moves fast while the regulator
  regulates.** VIN moved from 1.8 to 3.6 V and back with 1 us edges took
  VOUT to 0.74 to 0.99 V on the rise at 0 mA (under GND at 3 mA, where the
  bench's ideal current load keeps drawing) and to 2.32 to 2.55 V on the
  fall; 10 us edges still reached 1.880 V at ss_cold. Cause, from the node
  voltages of the tt runs with 1 us edges: on the rise ENA, the
  current-starved enable level of ldo_bias, lags VIN by 1.04 V 1 us after
  the edge began (VIN 3.60 V, ENA 2.56 V), so XMPU and the other ENA-gated
  holds conduct and GATE rises to 3.49 to 3.55 V, which turns the pass
  device off; on the fall VCPF, the gate of XMPC behind its 500 kohm and
  2 pF filter, stays at 2.08 V while CBP follows VIN down to 1.80 V, so XMPC
  cuts off, XMNC pulls GATE to 0.15 to 0.30 V and the pass device turns
  fully on. No circuit change went in. Fix: the datasheet states a VIN slew
  of at most 0.06 V/us while enabled, 1.8 V in 30 us, the fastest of the
  edges run (1, 10, 30 and 100 us) at which VOUT stayed within 1.2 V +/-2%
  at every corner and load (1.55% at worst, ss_cold, 0 mA), and the own row
  line_slew holds that slew at three corners, 0 and 3 mA. Runs: ``signoff
  sim signoff/ldo.toml line_step --corner tt,ss_cold,ff_hot --samples 0 --at
  vdd=3.6 --at edge=1u,10u,30u,100u --at iload=0,3m`` at commit 61cdf59.

Layout
------

- **D3 of ldo_ea went 70 mV below GND at start-up on the extracted core.**
  Its Metal2 tracks in the row of XMN3 and XMNO ran beside those of CBN
  (16 fF) and VCN (11 fF), and both fall by about 1 V just after ENB lets go
  of D3 and before stage 1's current reaches it. The schematic, without
  those couplings, kept D3 within 1 mV of GND. Fix: in each row D3's tracks
  lie next to the devices with the supply's track beside them, which cuts
  both couplings to 0.9 fF, and D3 now goes no lower than -0.14 mV
  (``signoff sim signoff/ldo.toml function --corner ff_hot --samples 0``).
  A weak pull-down that held VCP near its level while disabled cut VCN's
  overshoot itself from 1.76 to 1.29 V on the schematic, but raised the
  disabled supply current at ff_hot from 1.9 to 6.8 uA and was not kept.
- **LVS found 16 capacitors on 16 top-plate nets.** The TopMetal1 bridges
  between the cmim units stopped 30 nm short of the plates, because the
  kit's cmim insets its TopMetal1 plate by 0.45 um and not the 0.42 um that
  was assumed. Fix: the inset is read from the PCell.
- **NW.e1 at the lowest NWell tie.** Inside ThickGateOx the NWell must
  enclose an ntap1 by 0.62 um, and it ended 0.5 um below the first PMOS
  row's tap. Fix: 0.8 um.
- **V2.b on the VIN and GND straps.** The three rows of Via2 that join each
  strap to its bus were 0.4 um apart, which leaves 0.21 um between vias
  against 0.22 um. Fix: rows 0.5 um apart.

Model
-----

- **The core's operating point with its bias block went to the disabled
  state.** Newton, gmin and source stepping all failed, and ngspice's
  transient fallback, which starts with VIN already at its full value,
  settled with ENA at 0 V. Fix: the model bench powers the core up from zero
  in a transient and puts a ``.nodeset`` of every node at its last point,
  from which Newton converges at once.
- **DC sweeps of GATE near GND took 45 s.** With INN 0.3 V low every point
  fell back to the transient operating point. Fix: the GATE sweeps are slow
  ramps inside the power-up transient.
- **A negative drain-to-VIN capacitance of the pass device.** Its
  gate-to-drain capacitance reads 0.21 to 0.23 pF from the drain current
  with GATE driven but 0.08 pF from the gate current with VOUT driven. Fix:
  ``cgd`` comes from the gate current, which is the coupling that GATE's own
  equation sees, and ``cdb`` is VOUT's capacitance less ``cgd``.
- **Rail currents of the output branch read at GATE = 0 came out 25 and
  17 uA against 18.5 and 14.4 uA at the operating point.** The NMOS buffer
  conducts backwards below about 50 mV. Fix: the branch current and both
  knees are fitted between 0.05 V and mid-rail.
- **The output capacitance was 3% low.** ldo_test and ldo_ctrl add 2.0 pF
  to the 100.1 pF of ldo_cout at tt. Fix: ``cout`` is measured with both
  attached.
- **The first two planted model faults moved the figure too little.**
  Exchanging CC1 and CC2 in the extraction changed nothing, because the
  buffers' gm is measured through the same capacitors, and the pass device
  swept with its drain at ground still had its VSD sweeps to pin the law.
  The kept fault reads GATE's capacitance with the frequency in hertz, 2 pi
  times too large.
- **The circuit fault aimed at the model's own undershoot was lost with the
  output branch at B = 1.5.** The IEN slip in ldo_bias gave 157.6 mV at
  ff_hot with B = 1 and 138.8 mV after, against 150 mV, and the model's
  PSRR run of the patched copy no longer regulates at tt and ff_hot. A
  third of ldo_cout's units, a pass device ten times as wide, CC1 on GATE
  and a divider ten times as long all stayed under 150 mV, because the
  1 us step is slow against the loop. The fault stands in
  ``signoff/pending`` with the slips tried (review table, T1). A second
  model row, the model's own PSRR at 1 MHz, catches a slip in the cascode
  gates' filter capacitor instead.

Control logic
-------------

- **The flow's power grid stopped with PDN-0185.** The platform's TopMetal1
  and TopMetal2 stripe pairs need a core of at least 53.6 um each way, and a
  core sized by utilisation (9 um) failed. Fix: a 60 x 60 um core in a
  95 x 95 um die.
- **The Icarus testbench failed all 152 checks on correct RTL.** Icarus 13
  returns 1 from ``$isunknown`` of a concatenation even when it is a known
  ``00``. Fix: each output is tested on its own.
- **The routed logic raised the device-voltage bound from 3.621 to 3.680 V
  at ff_hot.** The SDC gave each output the 600 fF cmim of the test block,
  twice what an and2_1 is characterised for, so the flow drove each output
  with a buf_8, whose 0.3 ns fall kicked BUF_ONB to -80 mV at the TM 11 to
  00 edge. A buf_4 gave 3.643 V. Fix: a 10 kohm rppd in the test block
  between each pin and its 600 fF, so the far end still ramps in 12 to 19 ns (10 to 90%)
  while the cell drives only the resistor and its wire (0.02 pF in the SDC).
  The flow then ends each output in a buf_1, and the bound is 3.624 V at
  ff_hot (``signoff sim signoff/ldo.toml function --corner
  tt,ss_cold,ff_hot``).

Continuous integration
----------------------

- **CI took 28 minutes of its 30 at commit a416934.** The compensation
  fault reran the 60 mismatch runs of the phase margin row, and signoff
  runs the three planted faults side by side on two cores each, so that
  fault alone took 698 s. Fix: the fault is judged on the row with the test
  buffer on, six runs without mismatch, which it fails at every corner
  (40.6 to 45.0 degrees). CI then took 17 minutes.
- **The compensation fault's patch stopped applying** when CC2 went from 7
  to 10 units, and the CI run at commit e7750b7 reported it as an error of
  the faults group. Fix: the patch made again on the new ldo_hcc, with all
  ten CC2 units on GATE. It fails the phase margin row with the test buffer
  on at 33.6 degrees.
