Design review of Lescad
=======================

The plan was reviewed before design work by readers who had no part in it, each working concrete
failing cases through it. A second reading of the plan and the specification added two cases, a
review of the landed design added V1 to V9, and a review of the drawn quad added V10 to V15. The
copier change made for V1 to V9 was read by a reviewer who had no part in it before it was built
(W1 to W8 for its first form, X1 to X6 for the form that was built). The change of the bank's bias
filters and the N dummy drivers made for supply ripple was read only after it was built (Y rows). This
table keeps every finding, the fix the design carries, and the bench or run of this project that
covers it. A finding whose run belongs to a part that is not built yet says so; those parts are
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1, O2, B3
     - A compare integrates up to 10 uA on about 200 fF, so the bus reaches a rail within 6 to 16 ns.
       At code 850 (ss_cold) the input stage pinches and charge lands on the sensor, at code 511
       (ff_hot) held N drains collapse and their off switches leak, at code 512 (ss_cold) the next
       copy starts 0.7 V away.
     - critical
     - Active clamp in ``lescad_comparator`` that holds the selected bus within 100 mV of its own reset
       level beyond about 1 uA and leaks under 1 nA within 30 mV.
     - ``convert`` at all eight inputs (511, 512, 700, 850 and 1000 among them) at tt, ss_cold and
       ff_hot prints ``bus_excursion_mv`` and the deviation of v(iin) at the ends of c1 and c2.
       Held-gate voltages before and after each compare are not printed yet.
   * - O1, L2
     - A make or a steering change on the bus that lands 50 ps before the sampler's S3 opens moves a
       10 uA copy by about 185 nA, and an S3 that closes before S4 and S5 open pulls Mc's gate toward vf.
     - critical
     - Edge classes set by the switch drivers (``spice/lescad_driver.spice``): gate switches open,
       0.5 ns later the sampler's S1 opens, 0.5 ns later every other change on that bus, and the
       comparator's reset is released 2 ns after that; S4 and S5 open before S3 closes.
     - ``copy`` at every corner switches a second sampler, the deliverers and the unit steering on
       the sampler's edges and prints ``s3_gap_ns``.
   * - B1
     - The static error sum left out the pipeline gain of copy errors and the full-scale gain and had
       no corner column: 2.53 LSB at tt against 2.
     - critical
     - Two-column budget in the plan, with copy error targets of 0.02 % (tt) and 0.06 % (corners).
     - ``convert`` at the eight inputs at every corner (rows ``codes_tt`` and ``codes``).
   * - B2
     - No budget for held-gate leakage over the 500 ns hold: an off switch at zero gate-source voltage
       leaks about 1 nA at ff_hot, 2 to 9 LSB.
     - critical
     - Single-type nfet gate switches, driven to vssa when off, on nodes kept above vssa; at most
       40 pA per held gate at ff_hot; the copy row is read after 500 ns of hold.
     - ``copy`` prints ``droop_na`` over the 500 ns hold at every corner, ff_hot included.
   * - O3, B3
     - The first bus window left about 40 mV of overdrive on an nfet switch at ss_cold once body
       effect is counted.
     - major
     - Bus window taken from the gm/ID tables (``doc/headroom.md``) before sizing: lvt nfet memories
       for the N copiers, pfet_01v8 memories for the P copiers, transmission gates on the buses.
     - ``doc/headroom.md`` from the tables of ``tools/devtables.py``; ``convert`` at ss_cold. The
       crossing runs (slow and cold, fast and hot at low supply) belong to the corners work.
   * - L3
     - The input node's pole moves about 700:1 between 0 and 20 uA.
     - major
     - Standing bias of 0.5 uA through the common gate, removed at the output by a matched sink;
       compensation capacitor tied to vdda.
     - ``stability`` prints ``pm_input_deg``, the worst of 0, 0.47, 10 and 20 uA, at every corner.
   * - L4, B4
     - The ripple budget covered the P side only and four conversions saw two ripple phases.
     - major
     - Ripple budget by path; the ripple row runs at ripple_phase 0 and 90 degrees.
     - ``ripple`` at both phases at every corner, on the schematic until the quad is drawn. The .ac
       transfer from vdda to held gates, bias lines and iin is not run yet.
   * - L5
     - b1 is decided on the live input about 280 ns before N1 and N2 finish sampling, which costs
       about 0.12 LSB squared at the slope of a -0.5 dBFS sine and can saturate the last copies.
     - major
     - Kept, as the algorithm needs it; the model reproduces the timing; every copier recovers from a
       gate at either rail within one coarse step.
     - Belongs to the model: SNDR with and without the timing, and two back-to-back conversions
       ramping through U at ss_cold and ff_hot, are not built yet.
   * - B5
     - CI time was not derived from the rows: 234 to 350 CPU minutes.
     - major
     - ``convert`` serves codes and power from the same runs; one ramp per offset sample; faults on
       short rows; reltol = 1e-4.
     - The timed whole ``signoff run`` of ``.ci/run`` in a clean clone (README, Simulation time).
   * - O4
     - Three source units cannot serve U on bus_a in c1 and 3U on bus_b in c3 if each is tied to one bus.
     - minor
     - Source unit 0 steers to either bus, never both in one cycle.
     - ``convert`` at code_in 23, 300 and 511 at tt.
   * - O5
     - 9.7 kHz in 4096 samples at 200 kS/s is not coherent, so a rectangular FFT reads about 13 dB low.
     - minor
     - 199 cycles in 4096 samples (9.717 kHz), rectangular window.
     - ``tests/test_measure.py`` on an ideal quantized sine. The stated 61.9 +- 0.3 dB is the
       full-scale figure; the ideal quantizer reads 61.45 dB at -0.5 dBFS, so that case stays in as
       a listed miss.
   * - R1
     - The copy row measured only an N copier delivering into P1. P copiers have other memories and
       opposite injection, so an N error of 0.08 % and a P error of 0.2 % would pass the row while
       the cell misses 0.1 %.
     - major
     - The copy bench copies with an N copier into a P copier and with a P copier into an N copier,
       each load outside the quad behind an ammeter, and reports the larger absolute error; the model
       will take both errors.
     - ``copy`` prints ``error_pct``, ``error_n_pct`` and ``error_p_pct`` at every corner. The model
       is not built yet.
   * - R2
     - Mismatch of the reference units had no budget and no run: a 1 mV threshold error in a mirror
       at gm/ID = 6 shifts every unit by 0.6 %, about 6 LSB at code 1000.
     - major
     - A budget of 0.1 % (3 sigma) for each unit against Iref/2, mirror devices sized toward it, and
       a project row on a fixed-seed mismatch run of all six units.
     - ``units`` with 30 mismatch samples at tt (row ``unit_mismatch``).
   * - R3
     - Found in this project's convert runs: at ff_hot the power-up operating point leaves the P
       copiers' held gates near 0.2 V, and the first conversion after reset reads 4 to 6 LSB high.
     - major
     - First a priming frame that loaded no code; now the refresh of every copier with U in the
       idle cycles, which the sequencer also runs after reset (V5, X1). The refresh was reviewed
       (X1 to X6).
     - ``convert`` reads the first frame after reset at every corner; ``startup`` and ``recovery``.
   * - V1
     - Sampled noise, estimated from .noise, of 21 to 26 nA rms per copy and 19 nA input-referred at
       tt on the landed copiers, against 7.5 nA. N1's coarse memory gives 30 to 77 % of the noise
       power, and the fine loop's 14 to 30 MHz, needed to settle the kick when S3 joined gf at vf to
       d, sets the bandwidth.
     - critical
     - Mf diode-connected through S3 for the whole sampling cycle (S5 and vf gone), a tenth of Mc in
       N and a twentieth in P, so the fine step corrects only the coarse step's injection and noise
       and runs at 2 to 12 MHz; N memory W = 20 L = 4 at gm/ID 12. The input-referred total is still
       over 7.5 nA after three recorded attempts (``doc/attempts/noise.md``), so the row stays on
       ``signoff/pending``.
     - ``noise`` at every corner (row ``noise_input_referred``), with the fine step's noise, the
       coarse step's residue and the largest sources of each copy printed.
   * - V2
     - In the convert runs of bb1d04e the compared bus left its reset level by 931 mV (bit 10 of
       code 512, ff_hot), 389 mV (511, ff_hot) and 326 mV (1000, ss_cold) against 100 mV. Bit 1 at
       the midscale boundary is decided on a bus still settling from the class 3 step, the residue
       leaves U to 2U and doubles each bit, N copies near 2U at ff_hot land 0.15 to 0.2 uA high,
       and the difference reached 43 uA against a source clamp of about 40 uA. The clamp also
       needed 8 to 15 ns to turn on and held 10 uA only at 95 to 115 mV.
     - major
     - Clamp tail of 10 units with deadband sinks that are units of a tail unit: 10 uA held at 70 to
       90 mV, 40 uA at 150 to 260 mV instead of collapsing. The limit of 100 mV follows from the N
       deliverer's cascode at ss_cold (``doc/headroom.md``). Not met everywhere: the turn-on
       overshoot lasts past 20 ns, the comparator's reset moves vrst by up to 60 mV, and the source
       units kick bus_b at ss_cold.
     - ``convert`` at the eight inputs at every corner (row ``bus_excursion``, with ``bus_peak_mv``
       and ``held_gate_change_mv``, the largest change of a held gate across a compare).
   * - V3
     - Unit mismatch: the first bank read -0.67 % (source unit 4) as mean +- 3 sigma of 30 samples
       against 0.1 %; the regulation amplifier's 4 mV offset through R1 alone gave every source
       unit 0.10 % sigma.
     - major
     - P reference gate driven from p2 by a source follower with no DC path from p2; N cells at
       gm/ID 9.4 and every cell as two L = 20 halves in the common-centroid arrangement stated for
       the layout: -0.28 % at tt. Three attempts and a Pelgrom analysis (``doc/attempts/unit_mismatch.md``)
       show that 0.1 % needs about 345 000 um2 of mirror gates, so the row stays missed and listed.
     - ``units`` with 30 samples at tt (row ``unit_mismatch``), printing ``gain_pct`` and
       ``spread_pct``; ``bank_loop`` at every corner (row ``stability_bank``).
   * - V4
     - Supply ripple moved the code by 2 LSB at ss_cold on the landed schematic. The .ac transfer
       from vdda showed the bias lines far over their budget (vxn 13 %, vcn 6 %, vcp 6 %, vin_ref
       6 % against 0.1 and 0.2 %), and, once the bank's P reference was driven by a follower with
       its 40 pF to vssa, every source unit moving by 9 uA per volt of ripple (16 LSB).
     - major
     - The follower's capacitor goes to vdda and the unit gates' filter is 30 kohm, so a source unit
       moves by 0.9 uA per volt at ss_cold (the bench reads 4 LSB at ss_cold). The remaining paths
       (the source units' cascode nodes, vxn, vcn, vrst) are not mended; the row stays on
       ``signoff/pending`` with its attempts in ``doc/attempts/supply_ripple.md``.
     - ``ripple`` at both phases at every corner, extracted quad; ``psrr`` (.ac transfer at 1.1 MHz
       to the held gates, bias lines and iin) at every corner.
   * - V5
     - A P copier does not recover in one coarse step from a gate at vdda, and an input that falls
       through U between the b1 compare and the end of sampling sends the residues below zero, so
       copies of zero or negative current leave gates at the rails. The first frame after reset
       also read 4 to 6 LSB high (R3).
     - major
     - The idle cycles c29 to c38 refresh every copier with U (N1, N2 twice each, P1, P2 three
       times each), and reset enters at c28, so every frame starts from held currents in range and
       the first frame after reset is valid. The open sensor then still read 1 at tt and 2 at
       ff_hot, from the converter's positive offset at 0 A (+0.55 to +2.45 LSB over the corners);
       the input stage removes a zero-scale pedestal of 1.6 LSB
       (``doc/attempts/overrange_code.md``).
     - ``recovery`` at every corner: 30 uA (must read 1023), 0 A (must read 0) and 11 uA stepped to
       9 uA after b1, each followed by code 409 (rows ``recovery_code`` and ``overrange_code``).
   * - V6
     - Start-up: the first bank's P reference needed about 145 us after a vdda ramp, because its
       amplifier slewed 35 pF of mirror gates with 0.13 uA, and iref overshot to 1.2 V while the N
       cascodes were off.
     - major
     - Follower-driven P reference, a start-up path round the reference cascodes, 8 uA cascode
       bias generators. The power-on reset must hold rst_n 10 us after vdda is final (X1), and after
       a late iref codes are valid from the first frame that starts 15 us later.
     - ``startup`` at every corner in both cases (row ``startup_code``), unit settling from
       bank-only runs.
   * - V7
     - The copy bench took its biases, dumps and clamp from ideal stand-ins, and the stability bench
       held the deliverers' gates at fixed voltages, so neither judged a block beside its real
       neighbours nor a loop at the currents that it carries.
     - minor
     - Both benches bias from ``lescad_bank``. Copy takes its input through ``lescad_input`` and its
       clamp from ``lescad_comparator``. Stability sets each deliverer at 10 and 20 uA from its own
       coarse step, holds the gates through 10 Mohm, loads it with a real sampler and takes the N
       regulation loop against the output device's gm.
     - ``copy`` and ``stability`` at every corner.
   * - V8
     - A checkout under a path with a capital letter loaded no sequencer, because ngspice lowercases
       the d_cosim path, and the convert bench reported only that valid was not asserted.
     - minor
     - The bench links the compiled sequencer into its run folder under a lowercase name, refuses a
       missing or empty file and fails on "Unable to open input file".
     - ``tests/test_sequencer.py``.
   * - V9
     - The ideal-sine known answer was given as 61.9 dB, the full-scale figure; at -0.5 dBFS it is
       61.46 dB.
     - minor
     - The test holds the quantizer to 61.46 +- 0.3 dB with the same input.
     - ``tests/test_measure.py``.
   * - W1
     - With Mf diode-connected in the coarse step, an N copier with its gates at vssa held +3.7 uA
       (tt) to +26 uA (ss_cold) after sampling 10 uA: with Mc off the N amplifier drives gk to
       ground, the diode loop overshoots while it slews back, and the fine step can lower the
       current only by Mf's share. P copiers from a gate at 0 V held -0.3 to -1.3 uA.
     - critical
     - The refresh in the idle cycles (V5) brings every copier back to U before each frame; a copier
       is never asked to recover from a rail within a frame.
     - ``recovery`` at every corner.
   * - W2
     - A 0.4 pF fine gate left 14 to 25 nA of the coarse error at 10 uA (the bus is inside the fine
       loop), and code 23 read 24 at ff_hot.
     - critical
     - The fine gate stays at 0.1 pF.
     - ``copy`` at 10 uA at every corner (``error_10u_pct``).
   * - W3
     - The noise stays over budget with the change (9.1 nA at ff_hot), and the noise bench failed at
       its first operating point at ss_cold.
     - major
     - Each step of the noise bench's set-up is settled in time from the one before, after a supply
       ramp, and the sampler's held coarse gate is trimmed so that the DC fine gate matches the
       set-up. The noise row stays listed with its attempts.
     - ``noise`` at every corner.
   * - W4, R4
     - On the extracted quad, nets that move while a copier holds coupled into its held gates: 0.33
       fF from N2's d and 0.18 fF from its own d on N1's coarse gate, so the copy error reached
       +0.10 % (N, tt), +0.17 % (N, ff_hot) and 0.14 % (P, ss_cold).
     - critical
     - Floorplan in which no moving net shares a channel with a held gate: memory gates in an outer
       channel of held tracks between shields of the memory's supply, switches and capacitors in one
       row with their held side towards the memories, one guarded passage per held net through the
       memory row. About 70 aF from its own d remains on each held gate, 58 aF of it inside S3 or S4,
       worth 0.04 % (N) and 0.08 % (P) at ff_hot; a T-switch for S3 and S4 would remove it. The
       reflowed floorplan has not had an independent review.
     - ``copy`` on the extracted quad at every corner (``signoff/lescad_quad.toml``); the planted
       fault ``layout_fine_plate_on_coarse`` (formerly a gate swap between members, which the
       layout script's symmetry check now stops), caught by LVS.
   * - W5
     - S3 at minimum width with a dummy of the same width over-compensated: +5 to +13 nA (N),
       -8 to -16 nA (P).
     - major
     - S3 0.84 um with a 0.47 um (N) or 0.44 um (P) dummy.
     - ``copy`` at every corner.
   * - W6
     - The long N memory raised its gate by 31 to 59 mV; bus_a at ss_cold reaches 0.73 V (0.82 V
       at 25 uA) against the input cascode's 0.75 V, and S3 and S4 keep 105 to 114 mV of overdrive
       at fs and -40 C.
     - minor
     - Recorded in ``doc/headroom.md``; code 1000 converts at fs and sf at -40 C.
     - ``convert`` prints ``min_overdrive_mv``; the crossing runs (``doc/crossings.md``).
   * - W7, W8
     - S5 duplicated S3, and the vf replicas, the reset-level replicas and the benches still
       followed the landed copier.
     - minor
     - S5 removed (S3 follows S1's phase), vf replicas removed, reset-level replicas rescaled to the
       new memories, benches updated.
     - ``convert``, ``copy``, ``stability`` at every corner.
   * - X1
     - Without the priming frame, the first code after a vdda ramp read 994 for code 1000 at
       ss_cold: the first frame started 6.5 us after vdda was final, while the units need 9.1 us.
     - critical
     - The power-on reset holds rst_n 10 us after vdda is final (a rule of the datasheet).
     - ``startup`` at every corner (row ``startup_code``).
   * - X2
     - The bank benches and the start-up bench still connected vfn and vfp, and the planted copier
       fault no longer applied.
     - major
     - Benches updated; the planted fault regenerated against the present copier.
     - ``bank_loop``, ``units``, ``startup``; the ``faults`` check.
   * - X3
     - The fine loop now removes the coarse error only 7 to 9 times (unity gain 5 to 8 MHz N, 3 to
       14 MHz P), against the plan's 200; a coarse step that just met its own 1 % budget would leave
       0.1 % at ss_cold. Today's copies settle because the coarse error and S4's injection are small.
     - major
     - The coarse step, S4's injection included, must stay within 0.2 % at every corner; the copy
       bench measures the outcome. A bench case with a deliberate 1 % coarse offset is not built.
     - ``copy`` at 10 and 20 uA at every corner.
   * - X4
     - After a frame whose input steps from 11 to 9 uA, P2's first refresh overshoots at ss_cold and
       leaves bus_b at 1.39 V for P1's second refresh; the next frame read 25 for code 23.
     - minor
     - A third refresh of each P copier in c37 and c38, where bus_b is idle.
     - ``recovery`` at every corner.
   * - X5
     - The quad's estimated wire loads were deleted with its schematic's ideal elements, so runs on
       the schematic see a lighter bus.
     - minor
     - The quad is simulated as extracted in both configurations, so its wiring comes from the
       extraction; the inter-block loads stay in ``lescad_adc``.
     - Every bench of ``signoff/lescad.toml``.
   * - X6
     - Design notes, the bus window and the README still described the landed copier.
     - minor
     - Updated with this change.
     - Reading.
   * - V10
     - The layout put 10 to 14 fF of each P held gate's wiring on vssa: at 1.1 MHz the P fine gates
       moved 9.1 to 9.8 % away from vdda and the coarse gates 1.4 %, about 130 nA peak to peak per
       P copy, the size of the supply_ripple miss (2 to 4 LSB).
     - critical
     - An nwell on vdda under the P pair's held rows and channels, a met4 ring of the rail round
       each held MIM plate, rail metal beside and under every held wire, and held trunks crossing
       moving tracks over a rail patch. Each held gate's capacitance off its own rail is split into
       what the device cells carry as placed and what the wiring adds: wiring 0.018 % (P coarse),
       0.090 % (P fine), 0.042 % and 0.052 % (N), devices 0.142, 0.228, 0.131 and 0.206 %, from
       ``signoff extract`` of commit 4426165.
     - ``psrr`` prints every held gate's wiring and device share from ``$SIGNOFF_NETLIST`` and the
       devices file of ``make layout``, and the complex deviation of every held gate at 1.1 MHz;
       ``ripple`` at every corner and both phases (row supply_ripple).
   * - V11
     - The psrr bench took abs(1 - mag(v)), so it could not see a deviation out of phase with vdda
       (0.99 at -10 degrees read 1 % for 17.4 %); its holders were referred to node 0 and added an
       11.6 % quadrature term on a P fine gate; the input node was taken at 0 A.
     - major
     - Complex deviation against each line's own rail (``lescad/ripple.py``), holders referred to
       the gate's rail behind an inductor of about 7e12 ohm at 1.1 MHz, every copier's held gates in
       every case, and an 8 uA input case (0.4 of full scale).
     - ``tests/test_ripple.py`` (17.4 % at -10 degrees, 2 % and 98 % for 0.02 on N and P lines,
       worst pick in both orders, missing and garbled logs fail); ``psrr`` at every corner.
   * - V12
     - The copy row was formed from N1 and P1 only, and the second member of each pair was wired
       differently (gc 86.3 against 78.7 fF, x 52.3 against 41.0 fF, one-way couplings).
     - major
     - Memory rows mirror the members and the routing is mirror-symmetric; the layout script stops
       when a held net (gc, gf, x) and its partner differ by more than 1 % in drawn length on any
       layer or run beside different nets. The extracted partners now agree within 0.01 %. The
       copy bench measures all four copiers and the row takes the worst.
     - ``make layout`` (the symmetry check); ``copy`` prints ``error_n1_pct`` to ``error_p2_pct``
       at every corner; ``psrr`` prints each held net against its partner.
   * - V13
     - The copy bench's external samplers never made a fine step, so the deliverers' load did not
       behave as the next stage does.
     - minor
     - The external samplers make their coarse and fine steps through the drivers' class timing, and
       an external N sampler takes the P deliveries.
     - ``copy`` at every corner.
   * - V14
     - With ideal biases the N fine gates took 0.42 and 0.47 % of the ripple, through the S3 and
       S4 dummies whose gates sat at vdda while their nodes held.
     - major
     - The N copiers' dummy drivers run from a supply filtered to vdda at DC and quiet at 1.1 MHz,
       so the dummies' charge still matches their switches across 1.62 to 1.98 V. The N fine gates
       then read 0.06 % and the coarse gates 0.011 % (``psrr`` at tt, commit 206b261).
     - ``psrr`` at every corner (row ripple_path_n); ``copy`` at every corner for the dummies'
       charge.
   * - V15
     - The noise bench summed the comparator's noise as input noise at every decision (weight
       1.33), and the README and the crossings held it to a budget of 2 nA.
     - minor
     - The bench prints the comparator's noise per decision without summing it into the input, and
       no budget of 2 nA is claimed; the model is to draw the comparator's noise at every decision.
       No row moves.
     - ``noise`` at every corner (diagnostic ``comparator_na``); the model's ``sndr`` when built.
   * - Y1
     - The P reference follower xf1 has its body on its source, which needs an isolated p-well over
       a deep nwell. The well is only in a comment, so no check carries it, and a bank drawn with the
       body tap in the common substrate ties vgp to vssa (a source unit +9.3 % with 1 kohm of
       substrate at ff_hot).
     - major
     - The bank has no layout yet. ``signoff/pending`` holds a row (bank_deep_nwell) that keeps the
       deep nwell on vdda under xf1, with its ring, as a condition of drawing the bank. An attempt
       to put the well's junction into the schematic as the kit's pw2dn diode stopped ngspice's
       start-up transient at tiny steps, so the schematic carries the well in the device's comment
       only.
     - None until the bank is drawn; the row stays on ``signoff/pending``.
   * - Y2
     - The P cascodes narrowed to W=50 lose 40 to 50 mV of bus_b compliance. At ff_hot_1v62 a source
       unit reads -0.087 % at vrst_b + 160 mV (-0.037 % at W=200), and xcp1 keeps 3.5 mV of triode
       margin with bus_b at 0.9 V.
     - minor
     - Not changed. Every figure stays within the unit row's 0.1 %, and a compare needs only the
       sign of the bus. The shorter cascode (W=50 L=1) that the review suggests is the next lever if
       bus_excursion is mended.
     - ``units`` at every corner; ``convert`` at the crossings (``doc/crossings.md``).
   * - Y3
     - The source units settled 21.4 us after a late iref at ss_cold (18.4 us at ff_hot) and 14.1 us
       after the end of the ramp, against the 15 us wait and the 10 us power-on reset that the
       benches and the README quote.
     - minor
     - The source units' gate filter is 10 kohm instead of 30 kohm (0.7 us with the units' 70 pF),
       and vcn's capacitor 4 pF instead of 8 pF, whose slow tail through xr2 held every unit at
       ff_hot. Bank-only runs of the startup deck then give 13.9 us (ss_cold) and 11.9 us (ff_hot)
       after a late iref, and 8.9 and 3.5 us after the end of the ramp.
     - ``startup`` at every corner (``unit_settle_us``, row startup_code).
   * - Y4
     - vxn and vcp still moved at the reset release and at the late-iref wait: vxn 4.1 mV low 15 us
       after a late iref at ss_cold behind its 500 kohm filter, vcp 0.9 mV low at ff_hot.
     - minor
     - vxn's filter is 200 kohm (pole near 190 kHz). vcp is left as it is: its 0.9 mV reaches the
       source units only through their cascodes' output conductance.
     - ``startup`` at every corner; ``psrr`` (vxn in ripple_path_n).
   * - Y5
     - vquiet sits 5.4 to 13.5 mV below vdda (leakage of the quiet inverters into 200 kohm at
       125 C), and after a +0.1 V step of vdda it lags by 55 to 65 mV after 1 us.
     - minor
     - Not changed. The DC drop costs about 0.8 nA on an N fine gate. No row holds a supply step,
       and the datasheet is to state the recovery after one.
     - None in CI; the review's runs only.
   * - Y6
     - ``signoff/pending``, the attempts record of supply ripple and the crossings still gave the
       figures of earlier commits.
     - minor
     - Updated from the CI run that the README names; the crossings were rerun after the layout
       and bank changes.
     - ``signoff/pending`` as printed by CI; ``doc/crossings.md``.
   * - Y7
     - The reason given for vcp's 20 pF (reference cascodes near triode at ss_cold) did not match
       the operating point, where xcpr0 keeps 0.315 V of margin.
     - minor
     - The capacitor's comment gives the real reason: vcp sits behind about 60 kohm, so the
       cascodes' gate-drain capacitance would carry their drains' ripple onto it.
     - ``psrr`` (vcp in ripple_path_p).
