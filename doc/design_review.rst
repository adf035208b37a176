Design review
=============

The plan was reviewed twice before design by readers who had only the
specification and the plan. Each finding below gives the failing case that
was worked by hand, its severity, the fix carried into the circuit, and the
bench or run that covers it now. A figure quoted here names its run. All runs
so far are on the schematic at the typical corner unless the entry says
otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The replica integrator had no common-mode control. Half of its input
       current is common mode, so a 2% CMFF error becomes a 15 to 21 times
       larger amplitude error at the detectors, and the outputs rail at DC.
     - serious
     - The replica output has a full ``cm_control`` (CMFF from a half-width
       replica of its inputs plus a degenerated CMFB against VCM). The two
       output detectors are averaged in the error integrator.
     - ``tune_lock`` prints the replica common-mode amplitude at f_ref as a
       share of the input amplitude (row ``replica_common_mode``). It reads
       14.7% at tt against 0.5%, so the finding is still open.
   * - R2
     - A single differential pair cannot make a fully differential follower.
       A difference amplifier's pairs see 200 mV and give -21 to -34 dB THD.
     - serious
     - One NMOS-input five-transistor follower per side, no buffer CMFB.
     - ``buffer_thd`` (row ``buffer_thd``), and ``thd_10k``.
   * - R3
     - A regulation loop gain of 10 at 10 kHz leaves about 10 mrad of lag,
       which raises Q2 by 3% and the cutoff by 3 to 4% while the replica
       amplitude does not change.
     - serious
     - Regulation loop gain of at least 100 at 10 kHz at every corner and at
       both ends of VTUNE.
     - ``loops`` prints the loop gain at 10 kHz and the phase margin of the
       cell and replica loops. ``gm_ac`` prints the output-current phase at
       10 and 16 kHz (row ``cell_phase_lag``).
   * - R4
     - Half of a 0.5 um M1 is below the 0.42 um lvt minimum, and a half-width
       pair at VDS = VTUNE carries a whole branch current.
     - moderate
     - M1 is two strips of W 1.27 um, and each replica device is one strip.
       One replica pair feeds each cell group.
     - Every bench runs within the model bins. ``gm_ac`` prints the branch
       and replica currents.
   * - R5
     - A 7.5 um2 M1 gives about 50 uV/sqrt(Hz) at 1 Hz referred through gm,
       and 16 of them integrate to about 420 uV.
     - serious
     - M1 is 193 um2 at W/L 1/30. Its gate-drain capacitance is cancelled by
       a MIM from the opposite input to the regulated drain.
     - ``gm_noise`` prints M1's flicker density at 1 Hz and the share of each
       device group (``make review-figures``). ``filter_10k`` prints the
       filter's noise.
   * - R6
     - The power table under-counted 22 amplifiers and the replicas.
     - serious
     - Currents are set by repeated unit devices and recounted.
     - ``power_10k`` and ``power_1k``, and the tail currents printed by
       ``gm_ac`` (``make review-figures``).
   * - R7
     - With EN tied high and no preset, VTUNE starts at 0 V and takes 44 to
       55 cycles to settle.
     - serious
     - A power-on reset in ``bias``. RST_N (power-on reset and EN) resets
       the sequencer, whose RESET holds VTUNE at the 0.20 V preset.
     - ``startup`` prints VTUNE at the end of the ramp (row
       ``startup_preset``) and the settling from the ramp. In the 10 kHz
       range the error integrator's gear runs at its fast current from
       RESET on, so that its mirror is at its operating point when VTUNE
       is released (design failures, the kick at the start of FAST).
   * - R8
     - When EN rises at a random REF phase, the detectors hold false peaks
       and the constant leak needs 35 to 117 cycles to shed them.
     - serious
     - RESET shorts C_rep, clamps every coupled node to VCM and holds the
       detectors for 5 cycles. Every RANGE change repeats it.
     - ``benches/blocks/tune_reset.sp`` starts the tune block from +/-0.3 V
       on the coupled nodes and 200 mV on C_rep and settles in 20 cycles
       (tune alone, tt, ideal sequencer). ``make mode-changes`` runs the
       whole filter at tt from EN at REF phases of 0, 90, 180 and 270
       degrees (re-lock in 25, 24, 24 and 24 cycles), from the coupled nodes
       displaced by +0.3 and -0.3 V (24 and 25), from 200 mV on C_rep (25),
       from EN toggled off and on with the B nodes displaced by +/-0.3 V
       (23 and 23) and across a RANGE change while tracking (30). It fails
       above 40 cycles or with a node B common mode more than 20 mV from VCM
       at the end, and the worst was 4.6 mV (commit 390f6c8, schematic).
       The EN toggle first latched biquad 2 (design failures), so RESET
       now clamps the filter nodes too.
   * - R9
     - The sequencer's counter starts in any state at power-up.
     - serious
     - Asynchronous reset from RST_N.
     - ``make logic-test`` (Icarus, reset from time zero) and ``startup``.
   * - R10
     - A 16 um2 integrator OTA has about 2.4 mV sigma offset, about 3.1%
       sigma of cutoff.
     - serious
     - Error integrator input pair sized for at most 0.4 mV sigma.
     - ``tune_offset`` over 10 mismatch samples (row
       ``integrator_offset``), and the mismatch cutoff rows.
   * - R11
     - REF loss leaves READY high and VTUNE at a rail.
     - moderate
     - REF-activity detector and VTUNE window, with READY.
     - Not built yet. Listed in signoff/pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Both replica detectors hold CM + A, while the REF detector holds
       VCM + A, so the tuning loop reads the replica's DC common-mode error
       as amplitude (3.5 mV of CM error moves the cutoff 4.6%).
     - serious
     - OUTP and OUTN are AC-coupled into their detectors, whose inputs are
       biased from VCM. The REF detector reads the coupled REF through an
       identical network. The coupling load is part of C_rep.
     - ``tune_lock`` and the cutoff rows.
   * - 2
     - Neutralisation MIMs from input to output cancel between the forward
       and the crossed feedback cell, leaving each M1's full Cgd lag.
     - serious
     - Each MIM runs from the opposite input to M1's regulated drain, which
       is a virtual ground with no reverse path.
     - ``gm_ac`` (row ``cell_phase_lag``) and the planted fault
       ``neutralisation_to_own_input``.
   * - 3
     - The input-sensing CMFF replica supplied all three cells of node A,
       so A moved by twice the input common-mode change.
     - serious
     - The input cell is supplied from a replica of its own inputs. The
       feedback and Q cells share a replica gated at VCM.
     - ``startup`` prints the common-mode error of the A nodes with the B
       and replica nodes (row ``startup_common_mode``).
   * - 4
     - RESET clamps the coupled REF, which also feeds the comparator that
       clocks the sequencer, so RESET never ends.
     - serious
     - The REF comparator has its own coupling network from the REF pin and
       is not clamped.
     - Row ``reset_length`` of the ``filter_10k`` bench: RESET must last 4
       to 6 reference cycles after RST_N is released, which it can only do
       if REFCLK runs while RESET is asserted.

Review of the first circuit
---------------------------

The landed first circuit was read as netlists and waveforms and its claims
were rerun bench by bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The kit-cell sequencer loses its state inside the whole-circuit
       transient. RESET ended 0.04 cycles after RST_N and restarted 15 times
       in 48 cycles, and each restart clamped VTUNE to its preset.
     - serious
     - The whole-circuit benches run ``rtl/control.sv`` through ``d_cosim``
       with bridges and kit drivers. The kit-cell netlist is judged alone.
     - Row ``reset_length`` (``filter_10k``), and ``control_tran`` at every
       corner for the kit cells.
   * - C2
     - With a counting sequencer the whole circuit locked 40 mV of VTUNE
       low (cutoff -21% at 10 kHz, -16% at 1 kHz).
     - serious
     - The REPLICA_IN clamp was released at a REFCLK edge 41 degrees ahead
       of the REF zero crossing, and the step stayed on the replica input
       (design failures). The replica input now restores actively, the
       comparator coupling grew to 8 pF and VCM is buffered.
     - Rows ``cutoff_10k``, ``cutoff_1k``, ``function_10k_typical``,
       ``function_1k_typical``, ``settle_10k`` and ``settle_1k``.
   * - C3
     - VCM is a several-MOhm divider, and the tune block's restores put
       f_ref current into it (15 mV of ripple in the whole circuit).
     - serious
     - A follower in the bias block drives VCM (about 220 kOhm at f_ref).
       REPLICA_IN restores through a differential pair whose current comes
       from the supplies, the comparator restore returns to its own
       reference, and the replica's CM detector reads a filtered copy of
       VCM: the ripple fell from 2.6 mV to 1.1 mV at twice the replica
       swing (scratch copies of the ``tune_lock`` deck at tt). The block benches take VCM and the bias lines from the bias
       block.
     - Row ``replica_common_mode`` (``tune_lock``), still open at 3.3%: the
       replica's common mode now follows the differential offset at its
       output, not VCM.
   * - C4
     - The 6 pF divider cuts the replica input to 41 mV, so each mV of
       offset is worth about 2.4% of cutoff.
     - serious
     - The divider is gone and the coupling is 14.5 pF, for 80 mV of
       replica input. The restore chain on REPLICA_IN, which rectified the
       swing into 3 to 6 mV between the replica inputs, is a differential
       pair now, and the restore bias comes from NB units. The phase cutoff
       reads -0.51, +1.08 and -3.52% at 10 kHz at tt, ss_cold and ff_hot,
       and -3.33 to +2.13% over the 10 mismatch samples, in the clean-clone
       CI run of commit a802516; at 1 kHz it reads +0.54, +1.94 and -2.62%,
       and -4.15 to +4.28% over the samples, from ``signoff sim ...
       filter_1k`` on commit 0bc5bec, which centred the 1 kHz lock after
       that CI run read +5.14% in sample 1 (schematic).
     - Rows ``cutoff_10k``, ``cutoff_1k``, ``cutoff_10k_mismatch``
       and ``cutoff_1k_mismatch``, all met.
   * - C5
     - ``thd_10k`` read -32.6 dB at tt because its window covered REF
       cycles 20 to 30, inside FAST, while VTUNE still ramped.
     - serious
     - The window is one whole period of the 2 kHz tone from cycle 40
       after EN, after lock, with tuning live. H2 to H5 and the REF spur
       are printed apart.
     - Rows ``thd_10k`` and ``thd_10k_mismatch``. It reads -49.3, -48.8 and -52.9 dB at tt, ss_cold and ff_hot, and -45.9 dB in the worst mismatch sample, in the clean-clone CI run of commit a802516 (schematic).
   * - C6
     - Regulation amplifier mirrors and unsaturated PMOS sources set the
       noise (210 uV at tt against 150 uV).
     - serious
     - See D1, which found that sizing alone cannot close the row.
     - Row ``noise_10k``, and the split by device group that
       ``filter_10k`` prints at its corner.
   * - C7
     - The MIM neutralisation moves with the cap corner, not with the MOS
       Cgd that it cancels (-6.1 mrad at ss_cold, +7.4 at ff_hot).
     - serious
     - The neutralisation is an nfet_01v8_lvt inversion capacitor from the opposite input to X, which tracks M1's gate-drain charge over the MOS corner. The planted fault ``neutralisation_to_own_input`` moves its gate to its own input.
     - Row ``cell_phase_lag`` (``gm_ac``) at every corner. It reads 0.09 mrad at tt, -0.18 at ss_cold and 0.62 at ff_hot (``gm_ac`` at commit 7025b13), and 37.0 mrad at tt with the planted fault.
   * - C8
     - The nfet_01v8 and pfet_01v8 bin at W 0.42 um, L 20 um has a negative
       PCLM at the ss process, so no ss_cold run found an operating point.
     - serious
     - Those devices moved to W 0.5 um, and the pfet W 1 um, L 20 um devices
       that share the fault moved to W 1.1 um.
     - Row ``device_operating_points`` (``devices_op``) at every corner.

Review of the tuned circuit
---------------------------

The circuit whose loop locked within 3.3% at tt, ss_cold and ff_hot was read
as netlists and waveforms, with small decks around single cells, the
filter's held-VTUNE noise copy and 60-device mismatch runs of each device
size. Its figures are from the schematic at commit a0c84ba.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - ``noise_10k`` read 290 uV at ff_hot. The regulation amplifiers gave
       65% of the noise power, because their noise reaches M1's current
       through (VGS - VT - VTUNE)/VTUNE, 1.44 at ff_hot with the internal
       common mode at VDD/2. Noiseless amplifiers still left 171 uV.
     - serious
     - VCM is referred to an nfet_01v8_lvt threshold in the bias block
       (VT + VTUNE + VM, VM near 0.15 V). The amplifier mirror is degenerated, the pair is larger and the PMOS sources have four times the flicker area, re-compensated with a 4 pF mirror pole. The design failures list the attempts.
     - Row ``noise_10k`` at every corner and the split by device group
       printed by ``filter_10k``. It reads 130.5 uV at tt, 119.0 uV at ss_cold and 146.5 uV at ff_hot in the clean-clone CI run of commit a802516 (schematic).
   * - D2
     - The cutoff spread from -15.2% to +3.4% (10 kHz) over the mismatch
       samples. The replica's output offset on its 29 MOhm loss chain
       (about 110 mV sigma) always moves the lock low, and the detector
       terms were about 0.9% sigma each.
     - serious
     - Not mended yet. A servo on the replica's output DC, tried and reverted, took the 10 kHz phase cutoff to -3.4 to +1.9% but broke the startup rows (design failures).
     - Rows ``cutoff_10k_mismatch`` and ``cutoff_1k_mismatch``, and
       ``tune_offset``, which prints each term's share. On the final circuit the 10 samples spread -3.33 to +2.13% at 10 kHz (clean-clone CI run of commit a802516) and -4.15 to +4.28% at 1 kHz (``filter_1k`` on commit 0bc5bec), met with little margin at 1 kHz, where the samples have a standard deviation near 3.0%. ``tune_offset`` prints each term: over the 10 samples at tt the amplitude offset has a sigma of 0.64 mV at 52 mV of detector swing (lock sigma 1.2%), and the terms have sigmas of 0.85 mV (detector drops), 0.26 mV (restores), 0.29 mV (replica amplifier), 0.31 mV (replica output offset, up to 111 mV) and 0.36 mV (integrator), from ``signoff sim signoff/tarlin.toml tune_offset --corner tt --samples 10`` at commit f65b5aa.
   * - D3
     - ``loops`` broke one detector gate while the reference pair closed
       the loop through the shared tail, so its 167 to 178 degrees were not
       margins.
     - serious
     - Each common-mode loop is broken at the detector's output into the
       replica diode, where all of the loop passes, and its DC sign is
       printed beside its margin.
     - Row ``phase_margin_common_mode`` and the sign figures of ``loops``.
       The replica's loop has 50.5 degrees at ss_cold, so the row is open.
   * - D4
     - The first biquad's Q read +1.47% at ff_hot against the 1.5% that
       the drawn block is allowed, because the neutralisation did not
       track.
     - serious
     - The lvt neutralisation of C7, and lvt inversion capacitors on node B1, so that both nodes of the first biquad carry the same MOS share.
     - ``biquad_ac`` prints ``q_error_pct`` and w0 at its corner. Q1 reads -0.18% at tt, -0.14% at ss_cold and -0.25% at ff_hot (commit 7025b13).
   * - D5
     - Under a folder with capital letters the compiled RTL was not found,
       because ngspice lowercases the ``.model`` line, and the run went on
       with the sequencer dead.
     - serious
     - Each co-simulated deck runs a lowercase copy of the RTL in its own
       run folder, by a relative name. A run fails on any log line that
       says a file could not be opened, and a whole-circuit run fails when
       RESET never falls.
     - ``tests/test_spicelog.py`` and the RESET checks of ``filter_10k``,
       ``filter_1k`` and ``startup``. A clone under /tmp/CapsTest ran ``filter_10k`` at tt with RESET 5.585 cycles (commit 408a524).
   * - D6
     - The cutoff rows took the -3 dB frequency, while the specification
       takes cutoff from the AC phase (+1.09% against -3.50% at ff_hot).
     - moderate
     - ``cutoff_error_pct`` is the frequency at which the differential
       phase reaches the prototype's phase at its -3 dB cutoff, and
       ``cutoff_magnitude_error_pct`` is printed beside it. The magnitude
       error and the delay spread take the phase cutoff as their band edge.
     - Rows ``cutoff_10k`` and ``cutoff_1k``, and ``tests/test_measure.py``.
      
   * - D7
     - ``thd_10k`` was still read in cycles 20 to 30, before VTUNE settles
       at ss_cold.
     - moderate
     - See C5.
     - Row ``thd_10k``.
   * - D8
     - ``startup`` took 952 s at ff_hot and set the CI time.
     - moderate
     - The supply ramp starts from the operating point at 10 mV, where Newton no longer fails on every long step.
     - The run times of ``startup`` in the CI log. 205 s at tt and 143 s at ff_hot (commit 5fcb5de).

Review of the architecture change
---------------------------------

The change above was read, with the specification and the plan, by one
reviewer who worked by hand calculation from the plan's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - With VCM near 0.80 V, feeding every cell on node A from the input
       cell's replica at 0.9 V would push A1 to about 1.0 V.
     - serious
     - The feedback and Q cells of node A share a replica gated at VCM, so
       node A settles at VCM. The input cell's own replica senses the pins.
     - ``startup`` (row ``startup_common_mode``, which reads the A nodes)
       and ``noise_10k``.
   * - E2
     - 10 to 15% more capacitance and current cannot close the noise
       budget. Thermal and flicker noise scale differently.
     - serious
     - Thermal (114 uV) and flicker (70 uV) are budgeted apart in the
       design notes. The amplifiers and sources were quietened first. 1.4 times the gm and capacitance was estimated (126 uV at ff_hot, about 51.6 uW) and not built.
     - Row ``noise_10k`` and the printed split.
   * - E3
     - An integrating replica servo that RNG does not switch errs tenfold
       more in one range or settles too slowly in the other.
     - serious
     - Not built yet, since the servo is not in the circuit.
     - Rows ``cutoff_1k``, ``cutoff_10k``, ``settle_10k`` and
       ``settle_1k``.
   * - E4
     - RESET clamping the comparator's input would stop REFCLK, and one
       REF-activity timeout cannot suit both ranges.
     - serious
     - The REF comparator has its own coupling outside every clamp. The
       timeout switched by RNG comes with the monitors, which are not built
       yet (signoff/pending ``ready_monitors``).
     - Row ``reset_length``.
   * - E5
     - The phase cutoff counts the buffer pole, which the replica cannot
       see (about -1.1% at 10 kHz), and separate detectors leave REF
       against the mean of two replica detectors.
     - serious
     - The buffer lags 1.86 degrees at 10 kHz at tt, which reads the phase cutoff about 1.4% low. C_rep was raised 2.5% so that the phase cutoff sits near zero at tt (-0.51% at tt, +1.15% at ss_cold, -3.55% at ff_hot in ``signoff run`` at commit 2e934f6). The separate detectors are unchanged.
     - Rows ``cutoff_10k`` and ``cutoff_10k_mismatch``.

Corners, mismatch and crossings
-------------------------------

The rows were closed over ss_cold, ff_hot and the 10 mismatch samples in
both ranges, and the circuit was then run at the crossings and through the
mode changes. Each check below names the run that covers it. Figures are
from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - check
     - run
     - result
   * - THD after lock, with H2 to H5 and the REF spur apart
     - ``thd_10k`` at every corner and sample (C5, D7)
     - -48.8 dB at worst at ss_cold and -47.0 dB in the worst sample (CI
       run of commit d4fc2bf)
   * - noise at ff_hot at the settled VTUNE, split by device group
     - ``filter_10k`` (C6, D1, E2)
     - 146.5 uV at ff_hot, M1 41% and PMOS sources 39% (CI run of commit
       d4fc2bf)
   * - neutralisation that tracks
     - ``gm_ac`` (C7, D4)
     - ``cell_phase_lag`` 0.62 mrad at worst at ff_hot, 0.81 mrad at the
       ff crossing with high passives (``make crossings`` on commit 390f6c8)
   * - tuning over mismatch
     - ``tune_offset``, ``filter_10k`` and ``filter_1k`` over the samples
       (C4, D2)
     - ``integrator_offset`` sigma 0.258 mV, and cutoff -2.85 to +2.76%
       (10 kHz) and -4.11 to +4.27% (1 kHz), in the CI run of commit
       d4fc2bf
   * - 1 kHz lock over corners
     - scratch copies of ``tune_lock`` and ``tune_lock_1k`` with the error
       integrator made ideal, then ``filter_1k`` at every corner
     - The integrator's offset drift cost 5.6% of the 6.6% drop, doubled
       at 1 kHz by a slow sense restore (design failures). With the
       restore halved and the replica bank recentred, ``cutoff_1k`` reads
       +0.57, +1.91 and -2.64% (CI run of commit d4fc2bf).
   * - start-up from the supply ramp
     - ``startup`` at every corner (R7)
     - The error integrator's mirror started FAST below its operating
       point and VTUNE was kicked to 0.4 V. With the gear on from RESET in
       the 10 kHz range, ``startup_settle`` reads 25, 32 and 29 cycles at
       tt, ss_cold and ff_hot (CI run of commit d4fc2bf).
   * - CMRR over mismatch
     - ``filter_10k`` and ``filter_1k`` over the samples, stretch rows
       ``cmrr_10k_mismatch`` and ``cmrr_1k_mismatch``
     - 37.2 dB (10 kHz) and 37.3 dB (1 kHz), both in sample 2, against
       40 dB, missed (stretch), in the CI run of commit d4fc2bf
   * - crossings of the operating ranges
     - ``make crossings`` into ``doc/crossings.rst``, commit 390f6c8
     - The misses are rows already open at a sign-off corner
       (``replica_common_mode``, ``startup_preset``), and ``power_10k``,
       which the specification holds at typical only, at 50.17 uW at ff,
       1.9 V, 70 C with high passives (49.96 uW on commit 0bc5bec). The
       run on commit 47358be had missed ``regulation_gain_10k`` (99.1 at
       ff, 1.9 V, 70 C with high passives), mended by putting half of the compensation
       capacitor in gate oxide (104.4 now), and ``sequencer_cells_range``
       (11 cycles), which was the bench's clock losing its edge
       breakpoints. The first crossing run, before the repairs above, also
       missed ``startup_settle`` (42 cycles) and ``function_1k`` (-2.01 dB
       at ff, 1.7 V, 70 C).
   * - settling, slow transistors hot
     - ``settle_10k_slow_hot``, ``filter_10k``, ``filter_1k`` at
       1.7/1.9 V, 0/70 C, 390f6c8
     - 41 cycles on 92311ac, 32 with a 30 nA gear. Crossings
       settle in 20 to 32 (10 kHz) and 26 to 33 cycles (1 kHz).
   * - mode changes
     - ``make mode-changes`` at tt, commit 390f6c8 (R8)
     - Re-lock within 30 cycles in every case, node B within 4.6 mV of VCM.
       The first run found biquad 2 latched after EN was toggled, mended
       by the RESET clamp on the filter nodes (design failures).
