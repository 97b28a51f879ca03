Design review findings
======================

The architecture plan was reviewed before any design work by reviewers who had
only the specification and the plan. Each finding below names its failing
case, its severity, what the design does about it and the testbench or run
that covers it. Findings 11 to 13 were raised when the first cut was
reviewed, findings 14 to 18 when the plan of the leakage twin, the chopped
mode and the CPU budget was reviewed, and findings 19 to 27 when the twin as
built departed from that plan. Figures come from ``signoff sim`` of the named bench at each
corner, with the first integrator from its extracted layout and every other
block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its figure
   * - 1
     - Leakage row at ff_hot with the plates at 0.99 V and 0.33 V. A
       rail-tied dummy adds conductance of the same sign as its partner, so
       the differential charge with dummies is at least that without them,
       and at 125 C channel current swamps the junction current that the
       dummies are ratioed to.
     - serious
     - Row kept as written. Three attempts are recorded in *Leakage on the
       hold nodes*: rail-tied dummies, junction-only dummies (now in sc1)
       and junction-only dummies at other sizes. No passive dummy can raise
       the ratio above 1, and the mirrored replica that could is not built.
     - int1_leak, nominal and five fixed-seed mismatch samples at ff_hot.
       Attempt 2 (junction-only dummies) reads 0.891 at ff_hot on the extracted sc1 and 0.124 to 2.56 over the five samples, against 10.
   * - 2
     - The leakage bench holds a plate for a whole hold phase, a state that
       lasts only the non-overlap gap in operation, so a model fed from it
       would add an error the circuit lacks and miss the real ones.
     - serious
     - The row bench stays as the specification defines it. The model
       takes its leakage from the operating sequence, through a charge run of
       both integrators in operation (see *Loop model*). The reset
       equalises the halves, so no off switch joins a summing node to an
       output.
     - model bench, static block deck. It prints the summing-node charge per
       period at y1 = 0.5 FS (leak_charge_fc) and the sampled-voltage error
       at 0.5 FS (leak_sample_uv). At ff_hot these are -0.017 fC and
       -3.6 uV, 1.1e-6 and 2.7e-6 of full scale.
   * - 3
     - At +0.5 FS with v = -1 the DAC plate steps by 0.81 V and the summing
       node would jump below vss, turning on every off NMOS on it.
     - serious
     - vcmi = 0.4 VDD, 3 pF of cmim on each OTA1 output, transmission-gate
       summing switches. Budget: both summing nodes within 0.1 V of the
       rails at \|u - v\| = 1.5.
     - int1_loop transient (two DAC steps at \|u - v\| = 1.5 after reset)
       prints summing_min_v and summing_max_v. On the extracted sc1 the nodes stay between 0.140 V (ff_hot) and 0.693 V (tt).
       The model bench's charge run takes the step of y1 against both the
       input and the bit, with a cubic term in the DAC step u - v (b3, at
       most 4.3e-5 over the corners).
   * - 4
     - Phase margin shown in phase 2 only. In phase 1 beta is near 1 and the
       load lighter, so the loop crosses higher.
     - serious
     - Both loops are broken in both phases with the switched-capacitor
       load, and the lower margin is the figure.
     - int1_loop and int2_loop (Tian probes, both phases, differential and
       common mode). Extracted first integrator: int1_pm 86.4 to 87.2 deg, int1_cm_pm 85.0 to 88.0 deg. int2_pm 83.2 to 84.2 deg, int2_cm_pm 81.1 to 84.3 deg.
   * - 5
     - The second integrator's DAC path was undefined. A floating Cd2 in
       phase 1 gives a diverging loop whose ones fraction still passes.
     - serious
     - Cs2 samples y1 in phase 1 and its input plates are shorted in
       phase 2. Cd2 goes to vcm in phase 1 and to the rails by the bit in
       phase 2.
     - int2_loop transient fits y2[n+1] - y2[n] = c2 y1 - d2 v VDD over
       eight cycles of bench y1 and bit. c2 0.1495 to 0.1499, d2 0.0448 to 0.0449 over the four corners.
       model_agreement compares the model with the transistors (largest
       difference in ones 0.0078 at tt over the five inputs), and sndr
       holds the model with its fitted c2 and d2. The planted fault
       sc2_cd2_half_area (Cd2 at half its area) takes sndr to -10.8 to
       -5.9 dB over the four corners (CI run of e4052a7).
   * - 6
     - CI time: twenty modulator transients at an unmeasured cost could
       exceed the CI budget.
     - serious
     - Budget 4 CPU minutes for one 132-cycle transient, only the bit and
       the supply current saved, planted faults aimed at block benches.
     - CPU time of one transient at each corner, from the CI run, in the
       README. About 8 CPU minutes a transient at tt and ss_cold, twice the budget; the measured cost and its causes are in the README and in *Modulator transient far over its CPU budget*.
   * - 7
     - Long channels leak more in this kit (the NMOS threshold falls with
       length), so long switches for low DIBL make leakage worse.
     - serious
     - Off switches on hold nodes are NMOS at L = 0.13 um, where the
       threshold peaks. PMOS switches are at 0.25 um, where their off
       current is a quarter of the 0.13 um figure.
     - vt_length at tt and ff_hot, tabled in *Leakage on the hold nodes*
       (for example Vtn 0.410 V at 0.13 um and 0.135 V at 10 um, tt).
   * - 8
     - ota1_ac cannot close the dynamic CMFB at DC, so the gain would be read
       off a saturated stage. The loop decks' summing nodes float at DC too.
     - moderate
     - ota1_ac sets cmc by bisection until the output common mode is vcm
       within 0.5 mV, then runs .ac. The loop decks give the summing nodes
       1 GH inductors to vcmi and set cmc by the same search behind a 1 GH
       inductor. Each deck says which.
     - ota1_ac, int1_loop, int2_loop. The search converges at every corner (cmc 0.155 to 0.300 V).
   * - 9
     - rst had no port on the comparator. As a third NAND input it can give
       bit = bitb = 1 and short the DAC rails, and the first decision would
       compare y2 = 0 exactly.
     - moderate
     - rst and rstb on the comparator, StrongARM held in precharge through
       an enable that only rises after a whole phase 2 with rst low, NOR SR
       latch forced to bit = 0 (it cannot reach bit = bitb = 1). rst is
       released while clk is high, so the first counted decision sees
       y2 = +d2.
     - modulator (first counted bit) and comparator_check (reset_ok).
       In the modulator at tt the first counted bit equals that of the loop equations at all five inputs, and comparator_check gives reset_ok = 1 at the four corners.
   * - 10
     - 2 um dummy pairs on the OTA1 outputs at ff_hot add more conductance
       than 66 dB allows.
     - moderate
     - Minimum-width dummies (0.15 um) on the OTA outputs, their lengths set
       for cancellation at ff_hot and their conductance in the gain.
     - ota1_ac at ff_hot. 71.9 dB at ff_hot on the extracted ota1.
   * - 11
     - Dummy current in operation. At ff_hot a rail-tied NMOS dummy of
       2.31/0.13 um at Vgs = 0 carries about 20 nA of channel current, and
       each summing node of sc1 carries several. Their net current is
       integrated on Ci1 every period and returned by the CMFB, which moves
       the OTA1 output common mode.
     - moderate
     - Every dummy in sc1 now has its source on its own node, so it carries
       junction current only (attempt 2 in *Leakage on the hold nodes*).
       The output swing budget is 0.54 +- 0.22 V at ss_cold, VDD/2 +- 0.22 V
       at the other corners.
     - modulator prints ota1_cm_min_v and ota1_cm_max_v over the counted
       cycles (five inputs at tt, +0.25 FS at the other corners). Over the
       counted cycles of all five inputs, in design runs of the same bench at
       every corner: 0.535 to 0.603 V at tt, 0.494 to 0.546 V at ss_cold, 0.430 to 0.542 V at ss_hot, 0.459 to 0.655 V at ff_hot.
   * - 12
     - OTA1 flicker noise. With the first-cut input pair, .noise at the
       ota1_ac operating point gave 16.9 uV rms over 1 to 146.5 Hz at tt and
       21.1 uV at ss_hot, all flicker, against the 10 uV of the noise budget.
       At the integrator input it grows by about (Cs1 + Cp) / Cs1.
     - serious
     - Input pair 80/2 um (16 fingers, 160 um^2 each), folding sinks 32/10 um,
       tail 48/6 um and top sources 24/6 um, with the bias diodes and ota2
       scaled to match.
     - ota1_ac prints noise_uv (input-referred, 1 to 146.5 Hz) and
       density_1hz_uv at every corner, with no row. 7.58 uV rms at tt, 6.75 at ss_cold, 9.27 at ss_hot and 8.60 at ff_hot, extracted ota1 (3.0 to 4.2 uV/sqrt(Hz) at 1 Hz).
   * - 13
     - OTA1 tail sense device. Its source sat on the tail, adding a whole
       input-device diffusion and a channel path there, and at ff_hot it
       over-corrected five-fold.
     - moderate
     - Source and drain of the sense device both on the mirror input, so it
       collects junction current only and the tail carries nothing extra
       (*OTA tail leakage sense over-corrects at ff_hot* among the design
       failures).
     - Scratch copy of ota1_ac printing the tail and input-device currents:
       tail minus pair -2.1 nA at ff_hot, -1.4 nA at ss_hot, +0.16 nA at tt,
       +0.04 nA at ss_cold (schematic).
   * - 14
     - The up follower's NMOS output device must carry less than the PMOS
       copy's current, but a minimum NMOS at Vgs = 0 with 0.99 V across it
       leaks more, so its gate rails and the plate gets its floor.
     - serious
     - Stacked output devices as planned, and their sources on vlift
       (0.1 VDD), because two stacked minimum NMOS on vss still carried 0.57
       of the copy's current at ff_hot (finding 19).
     - int1_leak prints each stack's floor over its copy's current at every
       corner: 0.012 to 0.034 at ff_hot, 0.010 to 0.081 at tt, 0.003 to 0.72
       at ss_hot (extracted). The misses at ss_hot and ss_cold are on the
       pending list.
   * - 15
     - The twin node's pole moves with the leakage from about 5e5 rad/s at
       ff_hot to 2e3 rad/s at tt, so a follower compensated on its gate has
       either too little margin at tt or too little speed at ff_hot, and a
       follower driven to a rail must recover within phase 1.
     - serious
     - 0.5 pF on each twin node makes it the dominant pole, so the margin
       grows towards the cold corners. The followers never see a rail:
       their reference is the held input terminal (finding 19).
     - twin_loop, each loop cut at its twin node: 62.2 deg at ff_hot, 81.0
       at ss_hot, 88.7 at tt (extracted). At ss_cold the operating point does
       not converge (pending).
   * - 16
     - Chopped mode: leakage that reaches the summing nodes outside the
       choppers is not modulated, about 0.017 fC a period at ff_hot.
     - serious
     - Belongs to the chopped mode, which is not built yet.
     - None yet. The offset make target of the chopped mode will report it.
   * - 17
     - Chopped mode: the 92 dB target did not follow from the noise table.
     - moderate
     - Belongs to the chopped mode. Its circuit is not built yet, and the
       model carries the mode with the plain run's offset term.
     - model, chopped: sndr_db_chop 91.7 dB and noise_total_chop_uv 6.81 at
       ss_hot (model bench of 150de68, every cell extracted).
   * - 18
     - CPU: 24 transients at 4.5 min and the other runs exceed the budget.
     - moderate
     - Belongs to the work on the transient's cost, which is not done yet.
       The twin adds 62 MOS devices and 6 capacitors to sc1, 54 MOS more
       than the plate dummies it replaces.
     - modulator prints each transient's CPU minutes: 7.4 at ff_hot and 7.9
       at ss_cold with the twin (schematic, alone), 10.8 to 11.0 in the CI run
       of 069ef3b.
   * - 19
     - The plan froze each follower in phase 2 by holding its output stack's
       gate. The open switch leaks about 1 nA at ff_hot, the gate moves by
       about 0.3 V in a phase, the twin node is driven to a rail, and only
       the copy's own current (a few mV/us) brings it back.
     - serious
     - No freeze. Each follower's reference is the input terminal, which
       carries the phase 1 voltage at all times, held while phi1d is high.
     - Scratch transient of one plate at ff_hot: copies within 1 % of their
       dummies at the end of phase 1, sampled error +0.4 to +1.2 uV against
       -38 to +0.7 uV without the twin.
   * - 20
     - The up twin nodes start at vss, and only the PMOS copy can raise them,
       which takes 10 to 30 periods at ff_hot and milliseconds at tt.
     - moderate
     - A reset switch joins each up twin node to the input terminal while
       rst is high.
     - modulator rows at every corner with the twin.
   * - 21
     - The margin at ff_hot survives only a little more capacitance on the
       followers' gates.
     - moderate
     - Twin nodes of 0.5 pF and a down OTA mirror of 0.15/0.18 um, which
       lowers its output resistance, and short gate wiring in the drawing.
     - twin_loop on the extracted sc1: 62.2 deg at ff_hot, where the first
       drawing with a 0.15/0.25 um mirror gave 49.9 and then 55.1.
   * - 22
     - The up follower's PMOS inputs run out of headroom on the high plate
       at ss_cold and nearly at tt.
     - moderate
     - None. twin_loop prints each tail's headroom. At tt the up follower on
       the high plate keeps 24 mV and still regulates (offset -4.5 mV). At
       ss_cold no follower regulates (finding 27).
     - twin_loop tail_up_p_v, tail_up_n_v.
   * - 23
     - The up copy conducts backwards from vlift when its plate is at vss,
       tens of nA, and vlift moves by mV.
     - minor
     - In phase 2 the up copy's current goes to the input terminal.
     - Scratch transient at ff_hot before and after the change.
   * - 24
     - As the input rises past 0.5 FS the low plate nears vlift, and the up
       follower's NMOS stacks to vlift lose headroom before it reaches it. At
       0.8 FS held, at ff_hot, the twin's plates leak more than sc1_bare's.
     - minor
     - None in the circuit. The datasheet gives the twin's figures at 0.5 FS
       held and names this failing case.
     - None. int1_leak holds 0.5 FS alone, and no bench runs the twin above
       it.
   * - 25
     - The copy stacks draw their own thresholds, as large a term under
       mismatch as the DAC switches' own.
     - minor
     - None. It is part of the mismatch analysis of the out-of-reach row.
     - int1_leak over five samples at ff_hot.
   * - 26
     - Part of the ss_cold figures is the 1 fS that the PSP model puts from
       drain to source in every device.
     - minor
     - Said with the ss_cold figures.
     - None.
   * - 27
     - The ss_hot floor also misses on the high plate.
     - minor
     - Both plates' floors are printed and on the pending list.
     - int1_leak floors at ss_hot.
