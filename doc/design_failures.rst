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
  A 0.29 pF cap driven at that edge returns the charge.
- **1 kHz range locked 10% low,** because the fixed parasitics do not scale
  with the bank. Bank units are 13% larger than the main unit. About 5%
  remains and is not explained yet.
- **REF comparator stuck after power-up.** Its input was biased from VCM
  through a PMOS pseudo-resistor. VCM rises with the supply while REF is
  already at 0.9 V, and the offset left behind was larger than the REF
  amplitude. The comparator input now restores like the detector inputs.
- **VCM moved with REF during RESET.** The REPLICA_IN clamp drives the REF
  current (about 40 nA at 10 kHz) into VCM, whose source impedance is several
  MOhm, so VCM followed REF and the comparator saw no difference. The
  comparator now reads against its own restored copy of VCM, and VCM carries
  5 pF to each rail.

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
- **Kit flip-flops mis-simulate in the whole circuit (open).** The
  sky130_fd_sc_hd cells carry no junction or wiring capacitance. In the whole
  circuit the sequencer ends RESET about half a reference cycle after RST_N
  is released and then restarts at random, although REFCLK is clean (96
  periods of 100 us within 1.7%). The same netlist alone, clocked by a pulse
  with 1 ns edges at 2 us steps, counted 11 edges for 5. Gear integration and a
  trapezoidal run with ``trtol=1`` both count correctly there, but Gear did
  not mend the whole circuit (the tt run of ``filter_1k`` still gave
  ``reset_cycles = 0.62``) and made it about half as fast again, so it is not
  used. The generated netlist now gives every net a 5 fF wire estimate.

  What later runs showed, each at tt on small decks in a scratch folder (not
  committed):

  * Alone, clocked by ideal pulses, the sequencer counts right under Gear, or
    under the trapezoidal rule with ``chgtol=1e-16``, only while the clock
    edges take 1 ns; with 6 ns or slower edges at 2 us steps it mis-counts
    under every setting tried. The step control does not resolve an edge that
    the circuit itself makes, so a flip-flop sees its clock jump within one
    step and its master and slave settle in one solve.
  * Saved at every step, a counter flip-flop passes through the mid-rail
    point of its latches in one step and lands in the other state with its
    clock, reset and supplies still, in the steps where the REF comparator
    regenerates. The tune block needs 14 to 17 Newton iterations a step at
    8.3 us steps (2.8 at 0.1 us), against 4 for the sequencer alone.
  * With the same sequencer clocked by an ideal pulse and the tune block
    running beside it, it counts right (5 reset cycles, 12 fast). With the
    tune block's clock it does not, at any maximum step from 8.3 us down to
    0.1 us, with Gear, ``trtol=1``, ``chgtol=1e-16`` or ``rshunt`` down to
    1 GOhm.
  * A two-phase latch version (phases made in the tune block from the
    comparator and a 20 us delayed copy, so that they never overlap) counts
    right with ideal phases beside the running tune block, and mis-counts
    with the tune block's own phases: latches flip with their gate still.

  * The same latches on phases cut from two delayed copies of the comparator
    output (13 us and 24 us late, so that no latch opens or closes within
    10 us of a comparator edge) still flip, and the flips fall on the
    comparator edges while both phases are low.

  The storage nodes therefore lose their state in the steps where the REF
  comparator switches, through the simulation rather than through a logic
  path (the gate-level Icarus bench passes); the mechanism is not pinned
  down. It is not mended yet; ``reset_length``,
  ``settle_10k``, ``settle_1k`` and the function rows at the other corners
  stay pending on it.

- **No operating point at ss_cold (open, cause found).** Every
  whole-circuit run and the tune replica case of ``loops`` stop at ss_cold
  with "timestep too small" and singular-matrix warnings on nodes of the long
  tune devices. Without the compatibility mode of the sign-off runs, ngspice
  names the cause: the kit bin of nfet_01v8 and pfet_01v8 that holds W 0.42 um
  at L 20 um computes a negative PCLM at ss and 0 C (-0.004 and -0.001), which
  BSIM4 refuses; W 0.5 um at L 20 um passes at every corner. With the 63 such
  devices of tune and bias at W 0.5 um (19% more current in each), the ss_cold
  runs of ``filter_10k`` and ``loops`` ran through: function 0.48 dB, cutoff
  +4.4%, noise 137 uV, phase margins 63 and 167 deg, each from one
  ``signoff sim`` run. The same change moved where the mis-counting sequencer
  leaves VTUNE at tt, and ``function_10k_typical`` then read -3.27 dB
  (cutoff -14%); ``function_1k_typical`` read -0.08 dB. Because the tt
  function figures depend on where the sequencer happens to stop, the change
  waits for the sequencer fix and is listed in the open rows.

Benches
-------

- **Whole-circuit transient took 14 minutes.** The operating point in
  power-down needed gmin stepping on the default solver, and the AC copy of the
  filter doubled the device evaluations during the transient. The transient
  now runs with KLU on the whole circuit alone, and the AC and noise copy is a
  second deck in the same run folder. A run still takes far longer than the
  3 minutes aimed at (see the README), so the whole-circuit benches run 48
  reference cycles at 12 time steps a cycle at most, not 96.
- **Loop broken at VBP read as positive feedback.** Breaking the VBP line of a
  B node also broke the CMFF path that cancels the A-to-B common-mode
  transfer. The common-mode loops are now broken inside the CMFB mirror.
- **Repeated time point.** One mismatch sample of ``filter_1k`` wrote a
  transient whose time column repeats a point at a breakpoint, and the
  measurement code refused the whole table, so that sample gave no figure.
  ``read_table`` now takes the time column's name, drops a row that repeats
  the time before it (keeping the later one) and still refuses a time that
  runs backwards; two tests hold both.