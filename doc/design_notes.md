# Design notes

Each entry is a failure met while designing Lescad, with its cause and the fix that was kept.

## Sequencer in d_cosim

**Conversion hung at time zero.** ngspice stopped after the initial transient solution and spun at full load. The cause is ngspice's Icarus shim (ivlng): an output port wider than 32 bits hangs it whenever one of the bits from (width - 32) to 31 is high, which the park lines are in reset. A 47-bit constant reproduces it, a 32-bit one does not. The fix is two output ports of 24 and 23 bits in `rtl/lescad_seq_cosim.sv`.

**First conversion after reset read 4 to 6 LSB high at ff_hot.** The operating point at power-up leaves the P copiers' held gates near 0.2 V, so until their first sample in c4 they carry far more than 2U into the park load (supply power 640 uW against 447 uW). The first frame then read 27 for code 23 and 1006 for code 1000, while the frames after it read within 1 LSB, and the same first frame read 23 once the held gates were preset to in-range levels. How the excess current reaches the N copies of that frame was not traced. The fix is in the sequencer: the first frame after reset runs the whole sequence, which leaves every copier with an in-range value, but loads no code and raises no valid. The convert and ripple benches read from the second frame on.

## Switch drivers

**Class 2 overtook class 3 at ss_cold.** The first driver sizing timed the sampler's S1 opening with a pfet (L = 0.75 um) and the class-3 closings with an nfet (L = 6). A pfet-timed edge moves about 3x from ff_hot to ss_cold, an nfet-timed one about 2x, so at ss_cold S1 opened at 3.4 ns and the next sampler closed at 3.2 ns. The fix lengthens the class-3 nfet to 6.5 um and shortens the class-2 pfet to 0.55 um, which leaves at least 0.6 ns between classes at every corner, and times the comparator's reset release with an nfet behind an input inverter.

**No sequencer under a path with a capital letter.** ngspice lowercases the text of a `.model` line, so d_cosim looked for the compiled sequencer under a lowercased path, printed "Unable to open input file" and ran on without it; the bench then only reported that valid was not asserted. The convert bench now links `build/lescad_seq.vvp` into its run folder as `lescad_seq.vvp` and gives d_cosim that relative name, refuses a missing or empty file before the run, and fails on that log line. The Icarus shim sometimes hangs instead of going on when it cannot open the file, so a wrong path can also end in a time-out, never in a pass.

**Convert bench ran 88 s per conversion.** The transient's print step of 0.1 ns is also ngspice's default step limit, so it took a point every 0.1 ns. A step limit of 1 ns and the KLU solver bring one conversion at tt to about 72 s on one core with the same codes and bus waveforms within 0.4 mV.

## Copiers

**Provisional fine memories put vf outside the switch window.** Mf_n = nfet_01v8_lvt 1/4 gave vfn = 0.75 V at ss_cold, where the gate switches are off, and Mf_p = pfet_01v8 1/4 gave vfp = 0.09 V. Mf is now a same-density copy of Mc (3/1 and 6/0.5), so vf sits in the middle of the memory's gate range at every corner, and the bank's replicas follow.

**P sample loop oscillated at ff_hot.** S4's on-resistance and the memory's gate capacitance made a pole below the loop's crossover (phase margin -11 deg). A 0.66 pF MIM on the coarse gate moved the crossover down and also cut injection and droop.

**Charge-sharing kick when vf equalled the coarse gate.** With vf at the 18 uA gate level, a 10 uA copy got a 500 nA kick when S3 closed and missed fine settling by 12 to 30 nA. Moving vf to mid-range and cutting the fine-gate MIM from 0.24 to 0.1 pF fixed it.

**Leaky lvt pfets on the buses at ff_hot.** Lvt pfets in S6 and the bus_b transmission gates leaked 0.2 to 0.45 uA at 125 C. S6 is an nfet on the N side and the bus_b gates use standard pfets.

**Held-gate droop of 20 nA at ff_hot.** Switch and dummy junctions leaked 45 to 48 pA per gate. A smaller S4 and reverse-biased pfet diodes that cancel the junction current bring it to 15 to 16 pA per gate.

**Parked P copier lost regulation at ss_cold.** An nfet S6 into park_p at 0.75 V let d rise to 1.56 V. S6 is a W = 2 transmission gate and park_p is a W = 20 nfet diode that stays below 0.7 V with 40 uA.

**P deliverer lost regulation on bus_a at ss_cold.** S2 dropped 0.27 V at 0.73 V. It is now a W = 3 transmission gate.

**Bench input switched ahead of S3.** A copy-bench source that changed at the clock edge, before S3 opened, moved the fine memory by 250 nA, which is the hazard of design-review finding O1. Every source in the bench now steers through a bus driver.

## Benches

**Regulation loop of the N deliverer read 77 deg where it has 91.** The stability bench took the N deliverer's loop gain from the response of x to an injection on vx. The vx path runs through the amplifier's mirror and its pole, while the loop from x runs straight through xpb, so the mirror's phase was charged to the loop. The bench now injects a current beside xpb and takes the return ratio against its gm. It also sets each deliverer at 10 and 20 uA from its own coarse step and holds the gates through 10 Mohm, since a gate held by a source in an AC run is a short at the loop frequencies, and loads each deliverer with a real sampler of the other type.

**Copy bench at ss_cold read 99.996 %.** With the bank, the input stage and the comparator in the copy bench, the transient's operating point failed at ss_cold under KLU (gmin and source stepping both failed), so the run started from a dead bank and nothing reached the copiers. The same point converges without KLU, and a plain `op` converges with it. The bench runs without KLU and stops with an error when the sampled input is not within 1 % of 20 uA.

## Input stage and bank

**Loop amplifier could not reach the common gate's gate at ss_cold.** A five-transistor amplifier with an lvt common gate ran out of swing at ss_cold and had a gain of 48 at ff_hot (8.6 mV of input error). A symmetric amplifier and a pfet_01v8 common gate fixed both.

**Standing-bias residue of 2.4 nA at tt.** The reference copy of the standing bias had its drain at vin_ref while iin sat 2 to 3 mV lower. The reference loop now senses v(iin) itself, which leaves 0.2 nA at tt and 0.8 nA at ff_hot.

**Steering kicked v(iin) through vbn.** The output sink's cascode gate shared vbn. It now has a local, decoupled copy.

**Bank start-up deadlock.** The vcp generator's sink on vbn and the reference resistor to vbn left the P side off and pulled vbn to 0.41 V. The vcp generator is fed from the iref mirror.

**Unit errors at the bus extremes.** Sinks read -0.13 % at 0.4 V at ff_hot and sources -0.11 % at high bus levels with short cascodes. Cascodes of W = 120 L = 4 (nfet) and W = 200 L = 2 (lvt pfet) with the main drains held at 0.30 V and vdda - 0.48 V fixed both.

**Bank regulation loop rang near 0.8 MHz** after longer mirrors were added to cut offset. A 1:4 output mirror gives 54 to 65 deg of margin.

## Comparator

**Sizing alone could not meet the offset row.** The best input pair (about 68 um2 per device) still gave about 11 nA of sigma once its capacitance on cin was counted. The preamplifier's loads are now zeroed during reset, which gives 3 sigma of about 20 nA.

**Zeroing at reset release stored a false zero.** Released with the reset, the zeroing switches stored the overlap's I times R and decided ±20 uA wrongly. They now open at the rising edge through fast drivers.

**Source clamp recovered in microseconds.** Its pfet diode was slow to recover after a large negative compare, so the next decision was wrong. A 0.5 uA pull-up on its gate fixed it.

**Clamp lost headroom at ff_hot.** With vrst_a at 0.45 V the source clamp ran the bus to the rail. The clamp pair's body is tied to vdda.

**Clamp oscillated at 10 uA.** The first clamp had a mirror gain of about 16 and swung ±80 mV. A gain of about 6 and smaller nodes settle it.

**Bus left the window in compares at ff_hot and ss_cold.** The convert bench saw 931 mV on bus_b in bit 10 of code 512 at ff_hot. Three causes add up. First, the difference current was not constant: bit 1 of code 512 was decided 0 (about 40 nA of systematic offset at ff_hot from the class 3 step on bus_a, which settles for about 15 ns after the reset release), so the residue sat just above 2U and its excess doubled each bit. The N copies of P1 + P2 - 2U near 2U at ff_hot also came out 0.15 to 0.2 uA high, because their fine step had not settled when S3 opened (bus_a at 0.48 V, near the compliance of the sink units). The difference reached 43 uA in bit 10 against a source clamp of about 40 uA, and the bus collapsed. Second, the clamp's internal nodes idle at the rails, so it takes 8 to 15 ns to turn on, during which 10 uA moves the bus 200 to 260 mV. Third, its deadband depended on the ratio of vbn units to tail units, which moved over corners, and 10 uA held the bus at 95 to 115 mV. The clamp tail is now 10 units and the deadband sinks are units of a tail unit: 10 uA holds the bus at 70 to 90 mV, 40 uA at 150 to 260 mV instead of collapsing, and the turn-on peak is 135 to 200 mV (comparator alone with the bank, 230 fF on each bus). The first two causes lie outside the comparator and stand as findings.

**Sink clamp rang with a 30 uA tail.** Doubling the tail to 15 units doubles the pair's gm, and near its onset the sink clamp then swung between 15 and 130 mV at ss_cold with a period of about 5 ns, because the diode node of the output mirror carries almost no current there and its pole falls far below the loop's crossover. The tail was kept at 10 units, where the ripple near onset stays within 20 to 40 mV.
