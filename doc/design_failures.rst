Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that
is now in the circuit or the bench. Figures are from the block benches on the
schematic.

Transconductor and common-mode control
--------------------------------------

- **No room for a follower level shifter.** A PMOS follower between the
  regulation amplifier and M2 needed the amplifier output near -0.1 V, because
  pfet_01v8 needs about 1.0 V of VSG at 50 nA. The amplifier now drives M2's
  gate directly and the PMOS pair's own VSG does the level shift.
- **PMOS current does not scale with W near PB.** A W 3 L 4 source gave
  133 nA instead of 300 nA (narrow-width effect). Every scaled bias current is
  now made of repeated W 1 L 4 units.
- **Replica ran 6% low.** A W 1.2 replica against a W 2.4 M1 suffered the same
  narrow-width effect. M1 is now two W 1.27 strips and each replica device is
  exactly one strip.
- **Thin regulation phase margin.** The X pole (M2 against Cgd and the
  neutralisation MIM) sits near 2 MHz and left 53 degrees. A triode nfet in
  series with the compensation MIM adds a zero. Its length is capped at L 8,
  because the resistance doubles at ss_cold.
- **Amplifier mirror flicker noise** was 71% of the cell's noise. The mirror
  went from L 6 to L 12 and the compensation MIM grew to recover the margin.
- **CMFB detector offset of about 5 mV.** Its reference devices see 1.2 V of
  VDS against 0.4 V on the sense side. A cascoded sense diode gained only
  1 mV, so it is left as it is.

Filter
------

- **Bank switches slowed every whole-circuit run.** Nine switched units per
  node meant 216 switch transistors. Each node now has one transmission gate
  per side, nine times as wide, in front of the same nine MIM units, which
  keeps R_on times C.

Tuning loop
-----------

- **Replica ran to a rail.** The cell's output conductance is only 1.4 nS, so
  any input offset kept integrating. A 29 MOhm deep-triode chain across the
  replica outputs gives it a DC gain of about 12.
- **Loop ran away through pseudo-resistor nodes.** VTUNE steps couple into
  REPLICA_IN and the replica common mode, and through GOhm pseudo-resistors
  they reached the detectors as amplitude. The detector inputs now restore to
  VCM within about a reference cycle through subthreshold devices whose bias
  currents into VCM cancel.
- **A split input device averages badly in weak inversion.** It acts as a
  soft minimum, so detector offsets biased the lock. The error integrator now
  has two pairs with their own tails.
- **Release step.** Releasing the shorted replica at a REF zero crossing
  started it with a full-amplitude step. The short is now held until the first
  REF peak after RESET.
- **Integrator systematic offset of 1.6 mV** from the drain-voltage difference
  between the mirror diode and VTUNE. The mirror is a stack of four lvt
  devices with the output side 2.5% wider.
- **VTUNE step of -15 mV leaving FAST** from gate charge of the gear switches.
  A cap driven at that edge returns the charge. It is 0.34 pF since the
  integrator pairs doubled, which leaves a step of a few mV in both ranges.
- **1 kHz range locked 10% low,** because the fixed parasitics do not scale
  with the bank. The replica's bank units are larger than its main unit, 17%
  since the replica input restore changed, which brings the 1 kHz lock within
  1.5 mV of VTUNE of the 10 kHz lock in the whole circuit at tt.
- **REF comparator stuck after power-up.** Its input was biased from VCM
  through a PMOS pseudo-resistor. VCM rises with the supply while REF is
  already at 0.9 V, and the offset left behind was larger than the REF
  amplitude. The comparator input now restores like the detector inputs.
- **VCM moved with REF during RESET.** The REPLICA_IN clamp drives the REF
  current (about 40 nA at 10 kHz) into VCM, whose source impedance is several
  MOhm, so VCM followed REF and the comparator saw no difference. The
  comparator now reads against its own restored copy of VCM, and VCM carries
  5 pF to each rail.

- **Whole circuit locked 40 mV of VTUNE low (cutoff -21%).** The REF
  comparator's input is AC-coupled through 1 pF and restored to VCM with a
  corner near f_ref, so REFCLK rose about 41 degrees before the REF zero
  crossing. RESET, and with it the REPLICA_IN clamp, ended at that edge, with
  REF 65 mV below its mean. The step left about 27 mV of DC between the
  replica's inputs, which GOhm pseudo-resistors held for seconds, and the
  replica's DC gain of 12 turned it into 400 mV of differential output
  offset. One output then ran into its upper headroom and the detectors read
  a false amplitude. The tune block bench had not shown it, because its ideal
  RESET fell at a zero crossing. Three changes mend it:

  * REPLICA_IN and replica_ref restore actively, so any step decays within
    a few cycles (first through chains to VCM like the detector inputs, now
    REPLICA_IN through its own pair, see below);
  * the comparator coupling and its reference capacitor grew to 8 pF, which
    moves the restore corner to an eighth of f_ref and the release close to
    the zero crossing, so FAST starts without the step;
  * VCM is buffered by a follower in the bias block. The tune block's
    restores push f_ref current into VCM (15 mV of ripple on the divider's
    several MOhm), and that ripple alone moved the lock point by 10 mV of
    VTUNE.

  The figures of this entry and the next come from scratch copies of the
  ``filter_10k`` and ``tune_lock`` decks at tt with more nodes saved, and from
  one operating point of the whole circuit at tt (not committed).

  The restore bias was unbalanced (the next entry), so a few mV of DC
  remained between the replica inputs until the replica input got its own
  restore.
- **Replica input rectified by its restore.** The restore bias mirrors take
  W 0.5 outputs from W 4.76 diodes, and the narrow pfet has a lower
  threshold, so the nfet restore diode takes about 14 nA where a tenth of
  20 nA was meant. Its pfet partner sits 4 mV above ground with its sink in
  triode, so it takes only 2 nA. A gate-biased chain conducts as
  I0 (1 - exp(-v/UT)), so with the nfet half several times stronger the REF
  swing across the REPLICA_IN chain was rectified. REPLICA_IN sat 3.2 mV
  above replica_ref at tt and 5.7 mV at ss_cold, and the replica's DC gain of
  12 made that 74 mV and 176 mV of differential output offset. The common-mode
  detector, driven that far off balance, turned the differential swing into
  common mode: OUTP carried 58 mV against 18 mV on OUTN at ss_cold, and the
  replica's common mode was 18.6% of its input at tt and 49% at ss_cold. The
  pfet half cannot be balanced, because at ss the pfet gate would have to sit
  below ground. REPLICA_IN now restores to replica_ref through a 10 nA
  differential pair (1 nA at 1 kHz), whose tanh is odd and leaves no such
  offset; its REF current comes from the supplies, not from VCM. The
  detector inputs keep their chains, because all three carry the same swing
  at lock and shift alike.
- **VCM ripple from the restores.** The REF-carrying restores put about
  12 nA at f_ref into VCM, which the follower's 220 kOhm turned into 2.6 mV.
  The comparator restore (7.8 nA) now returns to clock_ref and REPLICA_IN has
  its pair, which leaves 0.6 mV at 40 mV of replica input (1.1 mV at 80 mV).
  The replica's common-mode detector now reads a copy of VCM behind sixteen
  restore devices and 5 pF, so the ripple stays off the replica outputs.
- **Replica common mode (open).** What remains of the replica's common mode
  tracks the differential DC offset at its output: at 80 mV of input it moves
  by about 0.3% of the input per mV of output offset, and the pair's
  systematic offset of -0.4 mV (-1.0 mV at ss_cold) gives 16 mV of output
  offset and 3.3%. Three detectors in parallel made it worse (3.9%); one
  detector with three times the tail current brought it to 0.56%. The loops
  bench puts the replica's common-mode loop gain near 1 at 10 kHz, so the
  detector barely suppresses what the offset converts. The detectors average
  OUTP and OUTN, so this common mode moves the lock only in second order.

  The figures of these three entries come from scratch copies of the
  ``tune_lock`` deck at tt, ss_cold and ff_hot with more nodes saved, on the
  schematic (not committed).
- **Replica swing restored to 80 mV.** The 6 pF divider on REPLICA_IN was
  removed and the coupling grew to 14.5 pF, so each mV of detector or
  integrator offset is worth half as much cutoff as at 41 mV.
- **1 kHz range locked 8% low at ff_hot.** The restore currents came from a
  W 4.76 pfet diode through W 0.5 mirrors, whose ratio moves with the
  current level. At ff_hot the 1 kHz restore current was only 6.3 times
  below the 10 kHz one, so the sense-node restore corner came up to f_ref:
  the sense nodes kept 36% of the replica swing at 1 kHz against 63% at
  10 kHz, the detectors worked far down their curve, and the 1 mV left
  between the hold nodes at lock was worth 8% of amplitude. Halving the 1 kHz restore current in a
  scratch copy brought the 1 kHz lock within 0.5% of the 10 kHz one. The
  restore current now comes from NB units (one at 10 kHz, twelve in series
  at 1 kHz) mirrored only between devices of one size. Figures from a
  scratch copy of the ``tune_lock_1k`` deck at ff_hot with more nodes
  saved, on the schematic (not committed).

- **Lock spread over mismatch (open).** Two findings, neither mended yet.

  * The replica's DC operating point hangs on its 29 MOhm loss chain, so any
    current mismatch between its two halves (PMOS sources, M1 halves, CM
    detector) becomes a large differential offset at its output. In three
    whole-circuit reruns at tt with mismatch drawn from ``.option seed`` 1,
    2 and 9 (scratch copies of the ``filter_10k`` deck with more nodes
    saved), OUTP sat 124 to 127 mV above OUTN in two of them and 65 mV in
    the third, against 16 mV without mismatch, and the replica outputs
    swung 51 and 103 mV against 80 mV of input. The detectors average the
    two sides, so the lock holds only to first order, and the common mode
    that the offset produces (see the replica common-mode entry) comes with
    it. A servo was tried and is not in the circuit yet: a W 4 L 20 pair with
    a 40 nA tail (4 nA at 1 kHz) sinking from OUTP and OUTN, its gates fed
    from the outputs through two lowpass stages each (sixteen restore-type
    devices in series and 5 pF, on a gate line of their own). A 1% wider
    PMOS source in the replica then left 7.6 mV of output offset against
    72 mV, the lock moved 4.5 to 4.8% in VTUNE alike at tt, ss_cold and
    ff_hot, and after recentring C_rep the cutoff stayed within 4.3% at
    every corner. Over mismatch it took ``tune_offset`` from a sigma of
    1.94 mV to 0.86 mV of amplitude offset (lock sigma 3.3% to 1.5%), the
    whole-circuit spread to -2.3% to +6.6% at 10 kHz and -4.9% to +8.5% at
    1 kHz, and ``replica_common_mode`` to 0.29% at tt, 0.31% at ss_cold
    and 0.60% at ff_hot. But ``integrator_offset`` rose from a sigma of
    0.362 mV to 0.429 mV, past its 0.4 mV limit, so the servo waits until
    that is understood. With the lowpass gates on restore_n, RESET grew to
    6.5 cycles, because their 64 gates slowed the comparator restore at
    start-up. Those runs were ``signoff sim`` of ``filter_10k``,
    ``filter_1k``, ``tune_offset`` and ``tune_lock`` into scratch folders,
    on the schematic.
  * In ``tune_offset`` the three detectors leave a sigma of 1.94 mV of
    amplitude offset at 57 mV of swing. The detector gain, from single
    1 mV offsets put into a nominal copy, is about 0.85, so the hold-side
    offsets add up to a sigma of about 1.6 mV. A trial with 3 pF couplings,
    W 2 restore chains and followers and leaks of twice the area brought it
    to 1.44 mV (lock sigma 3.3% to 2.2%) but moved the mean lock by about
    4%. Recentred, it put ``cutoff_10k`` at +6.4% and ``reset_length`` at
    6.7 cycles at ff_hot, so it was not kept. Those runs were
    ``signoff sim ... tune_offset`` and ``filter_10k filter_1k`` into
    scratch folders, on the schematic.

Bias and sequencer
------------------

- **RST_N rose during the supply ramp.** Below the pfet threshold the Schmitt
  trigger of the power-on reset woke in the wrong state, and the detector's
  sink hung on the EN-gated NB line. The sink now hangs on IBIAS and 50 fF of
  MIM from VDD starts the trigger output high.
- **Supply detector too high.** A pfet and nfet pair tripped near 1.72 V at
  ss_cold. Six long pfets with their gates at VSS against 20 nA trip at 1.27
  to 1.36 V over the corners.
- **Buffer THD of -52.6 dB at ss_cold.** The pair had 60 mV of VDS under a
  mirror with 1.2 V of VSG. The mirror density was lowered and the pair
  runs at the real common mode of VDD/2.
- **Kit flip-flops mis-simulate in the whole circuit.** The
  sky130_fd_sc_hd cells carry no junction or wiring capacitance. In the whole
  circuit the synthesised sequencer ended RESET about half a reference cycle
  after RST_N was released and then restarted at random (15 restarts in 48
  cycles at 10 kHz), although REFCLK was clean. Counter flip-flops flipped in
  the time steps where the REF comparator regenerates and where RST_N rises
  within one step, with their clock, reset and supplies still. Alone, or
  beside the running tune block with an ideal clock, the same netlist counts
  right. Gear integration, tighter truncation and charge tolerances, steps
  down to 0.1 us, ``rshunt`` and a two-phase latch version did not mend it,
  and the mechanism inside the simulator was not pinned down. The
  whole-circuit benches now run the sequencer's RTL through ngspice's
  ``d_cosim`` (Icarus), behind ADC and DAC bridges and a kit ``buf_2`` driver
  on every output. The kit-cell netlist is judged alone by ``control_tran`` at
  every corner, where it counts right.
- **Co-simulated sequencer stuck in RESET.** The d_cosim shim drives every
  input to 0 before the Verilog starts, so RST_N low from time zero made no
  negedge, and the flops stayed unknown until a REFCLK edge came while RST_N
  was still low. Once VCM was buffered, REFCLK did not toggle before RST_N
  rose, and RESET never ended. The wrapper now holds its internal reset high
  for 1 ns and then low for 1 ns, which makes the edge.

- **No operating point at ss_cold.** Every whole-circuit run and the tune
  replica case of ``loops`` stopped at ss_cold with "timestep too small". The
  kit bin of nfet_01v8 and pfet_01v8 that holds W 0.42 um at L 20 um computes
  a negative PCLM at the ss process (-0.004 and -0.001), which BSIM4 refuses
  with its model check on. The pfet bin at W 1 um, L 20 um does the same
  (-0.009). The ``devices_op`` bench runs every MOSFET size of the blocks
  through a one-device operating point at every corner, with and without the
  model check, and found exactly these three sizes. The devices moved to
  W 0.5 um and W 1.1 um. The two range and gear reference diodes went from
  W 4 to W 4.76 so that their W 0.5 outputs keep their ratio, and the 1 kHz
  chains gained a fifth device to stay at 2 nA.

Benches
-------

- **Whole-circuit transient took 14 minutes.** The operating point in
  power-down needed gmin stepping on the default solver, and the AC copy of the
  filter doubled the device evaluations during the transient. The transient
  now runs with KLU on the whole circuit alone, and the AC and noise copy is a
  second deck in the same run folder. With the sequencer as RTL a 48-cycle
  transient takes about 2.5 minutes at 10 kHz and 1.6 minutes at 1 kHz, with
  at least 12 time steps a cycle.
- **Loop broken at VBP read as positive feedback.** Breaking the VBP line of a
  B node also broke the CMFF path that cancels the A-to-B common-mode
  transfer. The common-mode loops are now broken inside the CMFB mirror.
- **Repeated time point.** One mismatch sample of ``filter_1k`` wrote a
  transient whose time column repeats a point at a breakpoint, and the
  measurement code refused the whole table, so that sample gave no figure.
  ``read_table`` now takes the time column's name, drops a row that repeats
  the time before it (keeping the later one) and still refuses a time that
  runs backwards; two tests hold both.
- **Compiled RTL not found.** signoff gives the project's root to a deck as
  ``$ROOT`` but not to the cells it includes, so a ``d_cosim`` model inside
  the ``control`` subcircuit looked for ``$root/build/...``. Each
  whole-circuit deck now defines the model ``control_rtl`` itself.
- **Shim time-reversal lines.** When ngspice rejects a time point after the
  Verilog has advanced past it, the Icarus shim prints "Error: time
  reversal". The sequence it produces stays right, because the RTL moves only
  at its clock and reset edges. The whole-filter bench counts these lines
  (``cosim_reversals``) and fails on any other error line. A plain deck
  cannot set them aside, so 3 of the 10 mismatch samples of ``thd_10k`` and
  the tt run of ``startup`` gave no figure. Those decks now run through
  ``benches/cosim_deck.py``, which applies the same rule.
- **Supply ramp from 0 V took half the startup run.** Below about 5 mV of
  supply Newton failed on every step longer than 0.35 ns, and the run took
  about 1200 points in its first microsecond and a second slow stretch at
  15 to 50 us. The ramp now starts from the operating point at 10 mV, where
  no device conducts yet. ``startup`` went from 462 s to 205 s at tt and
  from 819 s to 143 s at ff_hot (``signoff sim ... startup`` at commit
  5fcb5de against a clone of 9ab32af), with the same settling, common-mode
  error and preset figures to within one cycle at the band edge.
- **Lock depends on the time step (open).** With no tones and 12 points a
  cycle the startup run locks VTUNE about 0.5% higher (0.2011 V) than with a
  2 us step limit (0.2001 V). The filter bench's tones shorten its steps,
  and it reads 0.2002 V. The cause is not studied yet.
- **Compiled RTL path lowercased.** ngspice lowercases the ``.model`` line,
  so under a folder with capital letters it printed "Unable to open input
  file" and a co-simulator mismatch warning, exited 0, and ran with the
  sequencer dead. Each co-simulated deck now copies the RTL into its run
  folder and names it by a relative lowercase name, both log lines fail the
  run, and a whole-circuit run whose RESET never falls fails. A clone under
  /tmp/CapsTest ran ``filter_10k`` at tt with RESET 5.585 cycles (commit
  408a524).
- **A window of one period refused.** The THD window of exactly one 2 kHz
  period, computed from sums of times, fell a few ulp short of a period
  and the measurement refused it. The window is now rounded first, with a
  test.
