# Design notes

Each entry is a failure met while designing Lescad, with its cause and the fix that was kept.

## Sequencer in d_cosim

**Conversion hung at time zero.** ngspice stopped after the initial transient solution and spun at full load. The cause is ngspice's Icarus shim (ivlng): an output port wider than 32 bits hangs it whenever one of the bits from (width - 32) to 31 is high, which the park lines are in reset. A 47-bit constant reproduces it, a 32-bit one does not. The fix is two output ports of 24 and 23 bits in `rtl/lescad_seq_cosim.sv`.

**First conversion after reset read 4 to 6 LSB high at ff_hot.** The operating point at power-up leaves the P copiers' held gates near 0.2 V, so until their first sample in c4 they carry far more than 2U into the park load (supply power 640 uW against 447 uW). The first frame then read 27 for code 23 and 1006 for code 1000, while the frames after it read within 1 LSB, and the same first frame read 23 once the held gates were preset to in-range levels. A priming frame that loaded no code was the first fix. It is replaced by the refresh of every copier with U in the idle cycles c29 to c38, which the sequencer also runs after reset: every gate is in range before c0, the first frame after reset is valid, and with an operating-point start at ff_hot code 23 reads 24 and code 1000 reads 1000. The path by which the P copiers' excess current moved the N copies of the first frame was not traced to its end; with the refresh it no longer arises.

## Switch drivers

**Class 2 overtook class 3 at ss_cold.** The first driver sizing timed the sampler's S1 opening with a pfet (L = 0.75 um) and the class-3 closings with an nfet (L = 6). A pfet-timed edge moves about 3x from ff_hot to ss_cold, an nfet-timed one about 2x, so at ss_cold S1 opened at 3.4 ns and the next sampler closed at 3.2 ns. The fix lengthens the class-3 nfet to 6.5 um and shortens the class-2 pfet to 0.55 um, which leaves at least 0.6 ns between classes at every corner, and times the comparator's reset release with an nfet behind an input inverter.

**Class 3 overtook class 2 at sf_cold_1v62.** The crossing runs put the class-3 closings 0.07 ns before the sampler's S1 opened at sf, 1.62 V, -40 C, and 0.48 and 0.44 ns after it at ff_cold_1v98 and ss_cold_rc_low. Both classes are timed by a slow ramp on n1 into an inverter; with slow nfets and fast pfets that inverter's threshold sits high, so the rising ramp of class 2 reaches it late and the falling ramp of class 3 early. The class-3 nfet is now 9 um long instead of 6.5 um, which gives 0.73 ns at sf_cold_1v62, 0.84 ns at ff_cold_1v98 and 0.71 ns at ff_hot (copy bench, before the crossing runs). The park driver's opening pfet goes from 2.6 to 3.6 um with it, so that S6 still opens after class 3, and the comparator's reset release nfet from 15 to 18 um, so that the release stays 2 ns after class 3 (2.15 ns at ff_cold_1v98, 5.6 ns at ss_cold). With 20 um the copy bench's operating point failed at ss_cold. The copy bench now prints the release gap as well.

**CI kept no table.** `make test` copied each configuration's table from `spec/table.md`, where `signoff sim` leaves it, but `signoff run` leaves it in `build/signoff/NAME/spec/`, so the copy failed and `make test` would have ended non-zero after a passing quad. The first CI run of this design was stopped there, and `make test` now copies from `build/signoff/NAME/spec/`.

**No sequencer under a path with a capital letter.** ngspice lowercases the text of a `.model` line, so d_cosim looked for the compiled sequencer under a lowercased path, printed "Unable to open input file" and ran on without it; the bench then only reported that valid was not asserted. The convert bench now links `build/lescad_seq.vvp` into its run folder as `lescad_seq.vvp` and gives d_cosim that relative name, refuses a missing or empty file before the run, and fails on that log line. The Icarus shim sometimes hangs instead of going on when it cannot open the file, so a wrong path can also end in a time-out, never in a pass.

**Convert bench ran 88 s per conversion.** The transient's print step of 0.1 ns is also ngspice's default step limit, so it took a point every 0.1 ns. A step limit of 1 ns and the KLU solver bring one conversion at tt to about 72 s on one core with the same codes and bus waveforms within 0.4 mV.

**N held gates followed the supply through their dummies.** The dummies of S3 and S4 sit with their gates high while the gate they serve holds, and their drivers' complement came from vdda, so about 0.8 fF of on-channel tied each N fine gate to vdda: 0.50 % of the ripple on N1's and N2's fine gates and 0.16 % on their coarse gates (psrr, tt, 5faefd2), against 0.1 %. The N copier's drivers now take that complement from vquiet, vdda through 200 kohm with 10 pF to vssa, which equals vdda at DC, so that the dummies' charge still follows the supply range, and moves by 7 % of the ripple at 1.1 MHz. The fine gates then read 0.12 % and the coarse gates 0.10 %, and the rest came from vxn through x and from vbn through the reverse diodes' wells (next section). The P copiers keep their dummies on vdda, the rail their gates hold to. The dummies no longer cancel the part of S3's charge that follows the ripple at the moment it opens, about 13 aC or 1.5 nA on an N fine gate.

## Copiers

**Provisional fine memories put vf outside the switch window.** Mf_n = nfet_01v8_lvt 1/4 gave vfn = 0.75 V at ss_cold, where the gate switches are off, and Mf_p = pfet_01v8 1/4 gave vfp = 0.09 V. Mf is now a same-density copy of Mc (3/1 and 6/0.5), so vf sits in the middle of the memory's gate range at every corner, and the bank's replicas follow.

**P sample loop oscillated at ff_hot.** S4's on-resistance and the memory's gate capacitance made a pole below the loop's crossover (phase margin -11 deg). A 0.66 pF MIM on the coarse gate moved the crossover down and also cut injection and droop.

**Charge-sharing kick when vf equalled the coarse gate.** With vf at the 18 uA gate level, a 10 uA copy got a 500 nA kick when S3 closed and missed fine settling by 12 to 30 nA. Moving vf to mid-range and cutting the fine-gate MIM from 0.24 to 0.1 pF fixed it.

**Leaky lvt pfets on the buses at ff_hot.** Lvt pfets in S6 and the bus_b transmission gates leaked 0.2 to 0.45 uA at 125 C. S6 is an nfet on the N side and the bus_b gates use standard pfets.

**Held-gate droop of 20 nA at ff_hot.** Switch and dummy junctions leaked 45 to 48 pA per gate. A smaller S4 and reverse-biased pfet diodes that cancel the junction current bring it to 15 to 16 pA per gate.

**Parked P copier lost regulation at ss_cold.** An nfet S6 into park_p at 0.75 V let d rise to 1.56 V. S6 is a W = 2 transmission gate and park_p is a W = 20 nfet diode that stays below 0.7 V with 40 uA.

**P deliverer lost regulation on bus_a at ss_cold.** S2 dropped 0.27 V at 0.73 V. It is now a W = 3 transmission gate.

**Sampled noise three times the budget.** The noise bench (an estimate from .noise) gave 21 to 26 nA rms per copy and 19 nA input-referred at tt. N1's coarse memory gave 30 to 77 % of the noise power, the feeding copiers and units most of the rest, and the fine loop, at 14 to 30 MHz, set the bandwidth. That bandwidth was needed to settle the kick when S3 joined gf, held at vf, to d at the coarse gate level. Mf is now diode-connected through S3 for the whole sampling cycle, beside Mc in the coarse step, so there is no kick. It is a tenth of Mc in N and a twentieth in P, and the fine loop runs at 2 to 12 MHz. The N memory is W = 20 L = 4, at gm/ID 12 instead of 17 for nearly the same gate level at ss_cold. S5, vf and the bank's vf replicas are gone. The input-referred figure is 8 to 10 nA, still over the 7.5 nA budget; the attempts are in doc/attempts/noise.md.

**A copier with Mf in its coarse step did not recover from a gate at vssa.** With Mc off, the N regulation amplifier drives gk to ground, and while it slews back (about 50 ns) the diode loop charges both gates well past their level. The fine step can only lower the current by Mf's own share, so the copy ended up to 50 % high. The idle cycles now refresh every copier with U, N1 and N2 twice each from source unit 0, then P1 and P2 three times each from what N1 and N2 deliver, so every frame starts from held currents in range. The third P refresh was added because a P copier that overshoots in its first refresh can leave bus_b at 1.4 V for the next.

**A 0.4 pF fine gate made the fine loop too slow.** It cut the noise by under 1 nA but left 14 to 25 nA of the coarse error at 10 uA, because the bus capacitance is inside the fine loop. The fine gate stays at 0.1 pF.

**S3's dummy at S3's width over-compensated.** With S3 at the minimum 0.42 um and its dummy also 0.42 um, opening S3 left +5 to +13 nA (N) and -8 to -16 nA (P). S3 is 0.84 um again, with a dummy of 0.47 um (N) and 0.44 um (P).

**Bench input switched ahead of S3.** A copy-bench source that changed at the clock edge, before S3 opened, moved the fine memory by 250 nA, which is the hazard of design-review finding O1. Every source in the bench now steers through a bus driver.

## Benches

**Regulation loop of the N deliverer read 77 deg where it has 91.** The stability bench took the N deliverer's loop gain from the response of x to an injection on vx. The vx path runs through the amplifier's mirror and its pole, while the loop from x runs straight through xpb, so the mirror's phase was charged to the loop. The bench now injects a current beside xpb and takes the return ratio against its gm. It also sets each deliverer at 10 and 20 uA from its own coarse step and holds the gates through 10 Mohm, since a gate held by a source in an AC run is a short at the loop frequencies, and loads each deliverer with a real sampler of the other type.

**Copy bench at ss_cold read 99.996 %.** With the bank, the input stage and the comparator in the copy bench, the transient's operating point failed at ss_cold under KLU (gmin and source stepping both failed), so the run started from a dead bank and nothing reached the copiers. The same point converges without KLU, and a plain `op` converges with it. The bench runs without KLU and stops with an error when the sampled input is not within 1 % of 20 uA.

**Copy bench read 0.22 % for N at ff, 1.62 V, 125 C.** The crossing run of the copy bench (ff_hot_1v62) read an N copy error of 0.223 % at 20 uA and 0.018 % at 10 uA, on the extracted quad and the schematic alike. N1 itself held and delivered the same 20.066 uA; the other 50 nA reached bus_a through the open lvt delivery switch of the bench's external P sampler xpx. That copier had never sampled before the measured cycle, so its memory started fully on, its park node climbed to 1.42 V, and the switch, with its source at 1.42 V and its gate at vdda, leaked 50 nA at 125 C. P1 and P2, which are preloaded, park at 0.54 V and leak femtoamperes. xpx now preloads from N2 in c1, and the same crossing reads 0.021 %. The converter's P copiers park at the bank's park_p, which stays below 0.7 V up to 40 uA.

**Noise bench stopped at the crossings.** The input copies' coarse step started from the parked converter with the input stage carrying nothing, and 300 ns did not bring v(iin) back to vin_ref at ff, 1.62 V, 125 C (1.637 V against 1.504 V), so the fine step moved gf by 120 to 470 mV and the bench stopped on its own check; the same cause stopped it at ff_hot. At sf_cold_1v62 1 us on the dump was not enough either: the input loop's 1.5 pF slews for longer from no current. The parked converter is now brought up again from its operating point with the sensor current before an input copy, as the input stage runs on its dump between samples in the converter; the coarse step it feeds gets 1 us, and the bench stops when v(iin) still moves by more than 2 mV in the fine step after it. v(iin) may sit 10 mV from vin_ref at sf_cold_1v62, where the input loop has least gain.

**Noise set-up transient stopped at ff_cold_1v98.** After the driver change, the transient that sets P2 from its coarse step stopped at 10 ps with "timestep too small" at the drain of P1's park-driver pfet, where the switch step at t = 0 meets the levels of the step before. The same deck with a step limit of 0.1 ns stopped the same way; with a print step of 0.1 ns, which also sets ngspice's first step, it ran. The bench now reruns a stopped set-up transient once with the 0.1 ns step and says so in its log; any other failure still stops the bench.

**Copy bench measured N1 and P1 only, into samplers that never made a fine step.** copy_error was formed from N1 and P1, and the external samplers stayed in their coarse step, so the deliverers' load was a diode, not the next stage as it behaves in a conversion. The bench now measures all four copiers at 20 and 10 uA, each holding for 500 ns through a delivery level, a compare at one U and the compare level, and delivering into an external sampler (xpx for the N copiers, a new xns for the P copiers) that makes its coarse and fine steps as the sequencer runs them. A third external copier, xnx, samples iin and delivers it into P1 and P2. The run is 4 us instead of 3 us. With the fine step, the current read at the end of a delivery includes the sampler's fine loop still settling from the bus level left by the cycle before, so the droop figure of N1 (delivery 125 ns after sampling against the one 500 ns after) moved from -2.9 to -8.6 nA at tt on the same layout.

**The psrr bench hid supply ripple that lagged vdda.** It took the magnitude of each node's transfer from vdda and then its distance from 1, so a node at 0.99 and -10 deg read 1 % where it misses vdda by 17.4 %. Its gate holders were 10 Mohm to sources on node 0, which against a fine gate of about 125 fF (1.2 Mohm at 1.1 MHz) pulled every held gate towards ground, and it read v(iin) with no sensor current. The bench now takes the complex deviation from each line's own rail (lescad/ripple.py, with its tests), holds each gate from a source on its own rail behind 1 MH, which keeps the DC level and is about 7 Tohm at 1.1 MHz, runs the sensor at 8 uA, the row's 0.4 of full scale, in every case, adds N1 sampling the input with source unit 0, and prints every copier's two gates in every case. On 5faefd2 at tt the fixed bench read v(iin) 2.41 % off vdda (0.58 % before) and vbp 2.80 % (1.65 %).

## Simulation time

CI took 51.7 minutes and 340 CPU minutes on 8 cores at commit 5faefd2, against the 30 minutes and 150 CPU minutes that CI is held to. Each change below was tried as an A/B on the same inputs, A the deck before and B the deck after, and a change stands only where codes stayed identical, copy error within 0.005 %, bus_excursion_mv within 2 mV, power_uw within 0.5 % and noise within 2 %. CPU minutes are ngspice's user time from `/usr/bin/time`, on this machine, with other runs beside them.

**The clock lost edges at long steps.** ngspice's pulse source drops the breakpoint at the top of some rising edges when the step before the edge is long, so the sequencer saw those edges up to a step late once the step limit was raised. The benches now write the clock as a PWL source with a corner at each end of every edge, each of which is a breakpoint. With the 1 ns step limit unchanged the convert bench gave the same codes, bus figures and power as with the pulse source (A/B on 5faefd2).

**Codes-only runs at ngspice's own truncation tolerance.** With an XSPICE device in the circuit ngspice lowers trtol from 7 to 1 for every device, which holds the step at tens of picoseconds for about 10 ns after each clock edge. The ripple, recovery and start-up benches read codes alone, so they take trtol 7 back (`set xtrtol=7`) with a step limit of 4 ns:

| Bench | A/B inputs | Codes | CPU minutes, A to B |
|---|---|---|---|
| ripple | tt, ss_cold, ff_hot, phases 0 and 90, on 5faefd2 | identical in all six runs | 88 in the CI run of 5faefd2, 30.6 for B |
| startup | ss_cold, on 5faefd2 | identical | 32 to 19.8 |
| recovery, 10 ns step limit | tt, on 5faefd2 | identical | 34 to 18 |
| recovery, 4 ns step limit | ss_cold and ff_hot, three first frames each, on 9b48268 | identical (1023, 0, 512 then 407 at ss_cold; 1023, 0, 512 then 408, 410, 410 at ff_hot) | 13.6 to 7.3 (ss_cold), 12.4 to 7.1 (ff_hot) |

At a 10 ns step limit one rippled code moved by 1 LSB, so 4 ns is kept.

**Noise set-ups.** The noise bench sets each copy's state with a short transient before its .noise run. A step limit of 10 ns in these set-ups gave the same noise figures at tt, ss_cold and ff_hot and cut the bench from 25 to 6.3 CPU minutes for the three corners (A/B on 5faefd2).

**Rejected for the convert bench.** The convert bench reads bus, clamp and power figures beside the codes. At trtol 7 and a 4 ns step limit the code of input 1000 at ff_hot moved from 999 to 1000 and power by 3 %. At trtol 2 the bus figures moved by up to 1.5 mV for a saving of about 10 %, and that A/B was not completed over every input. The convert bench keeps trtol 1 and the 1 ns step limit, and its 24 runs of about 2.4 CPU minutes are the largest share of CI.

## Input stage and bank

**Loop amplifier could not reach the common gate's gate at ss_cold.** A five-transistor amplifier with an lvt common gate ran out of swing at ss_cold and had a gain of 48 at ff_hot (8.6 mV of input error). A symmetric amplifier and a pfet_01v8 common gate fixed both.

**Standing-bias residue of 2.4 nA at tt.** The reference copy of the standing bias had its drain at vin_ref while iin sat 2 to 3 mV lower. The reference loop now senses v(iin) itself, which leaves 0.2 nA at tt and 0.8 nA at ff_hot.

**Steering kicked v(iin) through vbn.** The output sink's cascode gate shared vbn. It now has a local, decoupled copy.

**Bank start-up deadlock.** The vcp generator's sink on vbn and the reference resistor to vbn left the P side off and pulled vbn to 0.41 V. The vcp generator is fed from the iref mirror.

**Unit errors at the bus extremes.** Sinks read -0.13 % at 0.4 V at ff_hot and sources -0.11 % at high bus levels with short cascodes. Cascodes of W = 120 L = 4 (nfet) and W = 200 L = 2 (lvt pfet) with the main drains held at 0.30 V and vdda - 0.48 V fixed both.

**Bank regulation loop rang near 0.8 MHz** after longer mirrors were added to cut offset. A 1:4 output mirror gives 54 to 65 deg of margin.

**Source units carried the regulation amplifier's offset.** The amplifier held p2 at vbn through R1, so its input offset (4 mV sigma, from its lvt loads and 1:4 output mirrors) drove current through R1 into vbn instead of the feed: 0.025 % of U per millivolt, 0.10 % sigma on every source unit. The P reference gate is now driven from p2 by an nfet source follower (a level-shifted diode) that takes no current from p2, and a 40 pF MIM on p2 sets the dominant pole.

**P reference took 145 us to start.** The amplifier's 0.13 uA output slewed the 35 pF of P mirror gates at about 4 mV/us, and R1 pulled vbn to 0.41 V while p2 sat at ground. The follower pulls vgp down with 20 uA and up with its own gm, and the units now settle to 0.1 % within 9.1 us of the end of a 10 us vdda ramp and within 14.8 us of a late iref (ss_cold, the slowest corner). A degenerated amplifier with 1:1 output mirrors was tried first and still slewed at 0.1 V/us, because its current is gm times the p2 error, and its series capacitor on p2 wound up while the P side was off.

**Reference node overshot to 1.2 V at power-up.** The N cascodes stay off until vcn rises, so iref charged the mirror gates well past their level and the units then ran at up to 4 times U. Diode-connected nfets from iref to the reference mains carry iref until the cascodes conduct, and the vcn and vcp generators run at 8 uA so that the 20 pF of cascode gates charge within 3 us.

**First code after a late iref read 4 LSB low at ff_hot.** With codes counted from the first frame that starts 10 us after iref, the units were still 0.1 to 0.3 % off in that frame (they settle within 12.6 us at ff_hot and 14.8 us at ss_cold), and code 1000 read 996. The datasheet wait after iref is 15 us, which reads 1000, 1000 and 1001 at tt, ss_cold and ff_hot.

**First valid code after the vdda ramp read 3 LSB low at tt.** A power-on reset released when vdda reached its final value left the units settling through the first valid frame, and code 1000 read 997. A hold of 5 us was enough while a priming frame followed reset. Without it the first frame starts 6.5 us after vdda is final, and code 1000 read 994 at ss_cold, so the power-on reset must hold rst_n for 10 us after vdda is final.

**Supply ripple moved the source units by 9 uA per volt.** The follower's 40 pF on p2 went to vssa, so at 1.1 MHz p2, and with it the P reference and unit gates, stayed put while vdda moved, and every source unit's current followed the ripple. The ripple bench read 16 LSB at ss_cold. The capacitor now goes to vdda, so p2 and the gates ride on the supply, and the unit gates' filter is 30 kohm against their 70 pF to vdda: about 0.9 uA per volt at ss_cold, and the ripple bench reads 4 LSB.

**Bias lines rode on the wrong rail at 1.1 MHz.** Every N bias line takes its current from a pfet on vbp, so vbp's lag behind vdda (2.8 % at tt, 5.6 % at ss_cold) and the pfets' output conductance put 1.9 to 3.3 % of the ripple on vbn, 6 to 14 % on vxn and 4 to 7 % on vcn (psrr on 5faefd2). Through vxn and x the N deliverers moved by 0.37 uA per volt of ripple at tt, through vcn the sink units by 0.21 uA per volt. vbp now comes from four diode units at 8 uA with 4 pF to vdda, vxn reaches its line through 500 kohm and vbn through 100 kohm, each with 4 pF to vssa (both lines carry gates only), and vcn, vcp and vin_ref have larger capacitors. At tt the N deliverers then move by 0.12 and the sinks by 0.08 uA per volt, the N held gates take 0.011 % (coarse) and 0.060 % (fine), and v(iin) follows vdda within 0.65 % instead of 2.5 %. Each remaining line stops near the ratio of its capacitance to the other rail, mostly gate-drain overlaps of the devices it biases, against its decoupling capacitor.

**One W=8 vbp diode put vbp 32 mV low at ss_cold.** A single pfet_01v8 of W=8 L=2 falls in another size bin of the model than the W=2 L=2 units that mirror it, so at ss_cold it carried 7.95 uA where its mirrors gave 2.59 uA each. vxn rose from 0.32 to 0.42 V, the N deliverers' cascodes left saturation on bus_b and moved by 4.4 uA per volt of ripple, and the ripple bench read 4 LSB at ss_cold. The diode is four W=2 instances.

**A 500 kohm filter on vbn spoilt the first code after the ramp.** Behind 500 kohm vbn reached only 0.60 V 2 us after the end of the vdda ramp at ss_cold and was still 4 mV low when the first frame started, and code 1000 read 964 (startup, ramp). With 100 kohm it reads 999, as before the change.

**Source units followed the follower's body effect.** The P reference's gate follower is an nfet whose source vgp rides on vdda, so its threshold follows the ripple through the body effect and vgp missed vdda by 14 % at 1.1 MHz (11 % with p2 held ideally), and the units' gate vgpu by 1.2 % behind its 30 kohm filter. A source unit moved by about 0.45 uA per volt at tt and 0.8 uA per volt at ss_cold, and with vgpu held ideally the ripple bench's miss at tt went away. A larger filter would slow the units after a late iref. The follower now has its body on its source, in a p-well over deep nwell, which brings vgpu to 0.29 %, and the loop's gain rises with the follower's, so p2 gets 48 pF instead of 40 pF to keep the phase margin. With the gate term gone, the drain junction of each unit's W=200 cascode to its vdda well (about 80 fF) took over on bus_a while an N copier samples, 1.26 uA per volt at ss_cold. The P cascodes are now W=50 and the vcp diode W=40, a quarter of that junction, which leaves 0.24 uA per volt. The lighter bus_b speeds the P copiers' fine loop (7.4 to 9.0 MHz at ff_hot) and raises the estimated input-referred noise by about 1 %.

**N mirrors at gm/ID 8 left saturation at ff_hot.** With W/L 1.5 the mains need 0.27 V at ff_hot and get 0.28 V behind their cascodes, so the sinks read -0.09 % at the reset level of bus_a. The cells are W/L 2 (gm/ID 9.4 at tt), which reads -0.04 % there.

**Shared cells built as longer stacks read 2.5 % high.** Reference, feed and P reference cells of three L = 20 thirds beside unit cells of two halves, at the same W/L, gave the sinks +2.5 % and the sources +1.4 %. A stack's current does not scale with its W/L alone, so every cell of a ratio is the same two-half cell.

**Mismatch bench read the first unit 0.005 % off.** The first steering from the operating point kicked vcn and the P loop with no opposite kick, and they had not recovered 1.5 us later. Units 2 now start on the buses, so the first slot opens with a swap like the others.

**Source units settled 21 us after a late iref at ss_cold.** After the bias lines were held on their rails for supply ripple, the `startup` bench at ss_cold read unit_settle_us 21.4 after a late iref and 24.1 after the start of the ramp (14.1 us after its end), against the 15 us wait of the datasheet and the 10 us power-on reset. The sinks settled in 13.2 and 17.7 us. A bank-only run of the same deck showed vgp settled to 0.2 % about 14 us after iref, while the source units' gate line vgpu still sat 6 % off. vgpu falls by about 1.5 V at ss_cold, 1.62 V, through the 30 kohm filter into the units' 70 pF (2.1 us), and 0.1 % of the units' current needs it within about 0.2 mV, which takes some 9 time constants. The filter is now 10 kohm (0.7 us), which gives 14.5 us after a late iref and 19.0 us after the start of the ramp (9.0 us after its end) in the same bank-only run. At ff_hot the `startup` bench then read 15.3 us after a late iref. There the units were held by a slow tail of vcn, which sits behind xr2's 50 kohm with 8 pF and the cascode gates, and moves the reference diode's drain, so the whole bank's gate line, through the mains' output conductance. vcn's capacitor is now 4 pF, which gives 11.9 us after a late iref at ff_hot and 13.9 us at ss_cold (bank-only runs). vxn's filter is 200 kohm instead of 500 kohm, because vxn was still 4 mV low 15 us after a late iref at ss_cold. With these changes the `startup` bench reads unit_settle_us 13.9 and 11.9 after a late iref and 18.8 and 13.5 from the start of the ramp, at ss_cold and ff_hot. Its first code at ss_cold moved from 999 to 998 (code 1000). The `convert` bench reads 998 at ss_cold for code 1000 with the bank before and after the change, so the first frame now reads as a settled conversion does. At 1.1 MHz it lets more of vgp's ripple through: vgpu moves 1.4 % off vdda instead of 0.6 % in a bank-only .ac at ss_cold. Most of vgp's ripple there comes through the follower sink: its gate vbw takes about 2 % of the ripple from vgp through its own gate-drain capacitance, and in weak inversion that moves its current as much as the follower's. A cap on vbw large enough to hold it (16 pF) delayed vbw at start-up by about 5 us and the units with it, so vbw was left as it is.

## Comparator

**Sizing alone could not meet the offset row.** The best input pair (about 68 um2 per device) still gave about 11 nA of sigma once its capacitance on cin was counted. The preamplifier's loads are now zeroed during reset, which gives 3 sigma of about 20 nA.

**Zeroing at reset release stored a false zero.** Released with the reset, the zeroing switches stored the overlap's I times R and decided ±20 uA wrongly. They now open at the rising edge through fast drivers.

**Source clamp recovered in microseconds.** Its pfet diode was slow to recover after a large negative compare, so the next decision was wrong. A 0.5 uA pull-up on its gate fixed it.

**Clamp lost headroom at ff_hot.** With vrst_a at 0.45 V the source clamp ran the bus to the rail. The clamp pair's body is tied to vdda.

**Clamp oscillated at 10 uA.** The first clamp had a mirror gain of about 16 and swung ±80 mV. A gain of about 6 and smaller nodes settle it.

## Measurements

**Known answer for the ideal sine was the full-scale figure.** The measurement test expected 61.9 dB for an ideal 10-bit sine at -0.5 dBFS, which is 6.02 x 10 + 1.76 dB at full scale. At -0.5 dBFS the answer is 61.46 dB, and the test now holds the quantizer to that with the same input.

## Logic bench

**Every half cycle read as a failure.** The first logic bench tested `$isunknown({code, valid})`, which Icarus 13 returns as 1 for a concatenation even when all of its bits are known, so every check failed. The bench tests each signal on its own.

**The comparator selects were unknown in a power-on reset with no edge.** With rst_n low from time zero, Icarus sees no falling edge of rst_n, so each register stays unknown until its own first clock edge in reset. The falling-edge register `late` is then unknown from the first rising edge to the first falling edge, and with it cmp_sel_a and cmp_sel_b: the reset test read 4 unknown bits, two in the sequencer alone and two in the model's own sequencer. Silicon clears the registers on the level of rst_n, so this is an effect of the simulation. In d_cosim the sequencer sees an edge: with rst_n low from time zero, cmp_sel_a and cmp_sel_b read 0 V at 40 ns, before the first clock edge, and with the reset of `late` taken out they read the bridge's unknown level (0.9 V) up to the first falling edge (a 400 ns deck of the sequencer alone). The reset test therefore drives rst_n from unknown to low at 1 ns, as d_cosim does, and checks every output from the first rising edge on.

## Copier quad layout

**Extracted copy error of 1 % from wiring into the held gates.** The first floorplan put the capacitors at the top and the memories four rows below them, so the coarse and fine gate nets ran through four channels beside the cascode drain d and the other copier's gates. The extracted quad copied 20 uA with +0.99 % (N) and +0.59 % (P) error at tt, against -0.008 % and -0.01 % on the schematic. Moving only the held-gate coupling capacitors of the extracted netlist to the supply brought the error back to 0.02 %, so the wiring alone was at fault. Five changes to `layout/lescad_quad.py` brought it to +0.13 % (N) and 0.00 % (P) at tt. The gate switches moved between the capacitors and the memories, and the P pair was flipped. Each held gate's capacitor reached its channel with a met4 tab. Held tracks ran between tracks of the memory's supply, with nested spans that cross none of each other's stubs, and moving nets' trunks went round them. A switch on a held gate got bare li strips, contacted at their far ends, with its other diffusion leaving beside its gate. The shielded tracks, the trunks round them and the bare switches are kept, and the floorplan was replaced after the copier change below.

**Copy error over the row again after the copier change.** With the fine memory diode-connected through S3 for the whole sampling cycle, the extracted quad copied 20 uA with 0.102 % error at tt (N), 0.142 % at ss_cold (P), and 0.172 % (N) and 0.144 % (P) at ff_hot. The drain trunks ran down the edges of the quad over the outer memories, so N1's coarse gate took 0.33 fF from N2's d and 0.18 fF from its own, and the capacitors' tabs crossed the d tracks on their way to the held-gate channel. Moving only the held gates' couplings to any d onto the supply brought ff_hot to 0.058 % (N) and -0.040 % (P). The quad is now drawn so that no moving net shares a channel with a held gate. The memories' gates leave into an outer channel that holds only held tracks and their shields. The gate switches and the capacitors share one flipped row with their held side towards the memories, so d and the gate lines leave the switches on the far side. Each held net crosses the memory row once, in a 3.6 um passage, and trunks of other nets keep 1.5 um from every cell that holds a held net. Each held gate now sees 68 to 72 aF from its own d, none from any other d or bus, at most 16 aF from gk, 2 to 94 aF from the other member's gates and 55 aF from its own gate lines.

| Corner | Before | After | Schematic |
|---|---|---|---|
| tt | 0.102 % (N) | 0.013 % (P) | 0.022 % (N) |
| ss_cold | 0.142 % (P) | 0.054 % (P) | 0.050 % (N) |
| ff_hot | 0.172 % (N) | 0.069 % (P) | 0.009 % (N) |

The figures are copy.error_pct, the larger of the N and P errors, with the copier that sets it in parentheses.

**Each switch's own drain-to-source capacitance remains.** Magic finds 58 aF between the li strips of the kit generator's 0.84/0.15 cell on its own, and the contacts and stubs of S3 and S4 add 10 to 14 aF. Moving these couplings onto the supply in the extracted netlist brings ff_hot to -0.003 % (N) and -0.008 % (P) and ss_cold to -0.026 % (N) and -0.014 % (P). They cost about 0.04 % (N) and 0.08 % (P) at ff_hot and 0.03 % (N) and 0.04 % (P) at ss_cold, which keeps both corners above the stretch row of 0.05 %. Layout cannot remove them. A T-switch for S3 and S4 whose middle node is held during the hold, or a d that stays at its sampling level until delivery, would, and either is a change to the copier circuit.

**Gate lines coupled 2 fF into d in the tall switch row.** With the switches lined up on the capacitors' held side, their d and gate stubs ran 19 um side by side down to the next channel, and N1's S3 gate line took 2.2 fF from d. The extracted N copy read -0.072 % at ff_hot, and -0.155 % with every held-gate coupling moved onto the supply, so the fault was not in the held gates. The switches now line up on their gate side, where d and the gate lines leave on short stubs. S3's gate line takes 0.38 fF from d, and the extracted N copy reads +0.037 % at ff_hot.

**Held trunks coupled into the other member's memory.** Magic counts fringe coupling up to 8 um from an edge (sidehalo in the kit's tech file). A held trunk in a passage beside the other member's memory took 0.12 to 0.15 fF from that memory's gate, so N1's and N2's coarse gates saw 0.38 fF between them and P1's and P2's 0.39 fF. Each held trunk is now flanked by two trunks of its supply, one pitch away, which bring these to 0.05 fF and 0.09 fF. A second shield track between the nested held tracks of the outer channel changed nothing.

**Fine-gate stubs of the two members side by side at the axis.** N1's and N2's S3 cells meet at the axis, and in the tall row their fine-gate stubs ran 17 um side by side, with 0.41 fF between N1's and N2's fine gates. The switch cells now turn their guard rings towards the axis, so a body stub runs between the two, and with the guards 0.04 fF (N) and 0.09 fF (P) remain.

**Track cycles in the bus channel and the held-gate channel.** With the P bus switches in the N order, bus_a and bus_b each needed a track above the other. The ABBA memories under mirrored gate switches gave a similar cycle among the four P held gates. The P row now lists S2 before S1, so each bus meets itself at one x. A net left in a cycle gets one track for each side, joined by its trunk or by a short trunk in that channel.

**Two vias of one net 0.15 um apart.** Stubs of one net that reach the same track from both sides within 0.41 um gave two via1s that broke via.2 and m1.2. They now share one via, bridged in met1.

**LVS refused the quad schematic.** `spice/lescad_quad.spice` held six estimated wire loads (cw_bus_a and others), and signoff's LVS refuses a schematic with ideal elements. The drawn quad's schematic no longer holds them, because its extraction gives its wiring, and LVS matches; the wiring between the blocks stays in `spice/lescad_adc.spice`. The layout script still skips an ideal element and says so.

**The two members of a pair were wired differently.** The memory rows were interleaved ABBA, so member 1's cells were the outer ones and its held nets the longer ones. The extracted quad of 5faefd2 gave N1 and N2 86.3 and 78.7 fF of wiring on the coarse gate, 33.1 and 27.9 fF on the fine gate and 52.3 and 41.0 fF on x, and couplings between the members that differed by direction (N1's coarse gate took 0.235 fF from N2's x, N2's took 0.063 fF from N1's). Because a copier delivers through the memory that sampled, the members need no shared centroid, so every row now mirrors the members about the axis. The router places a net's trunk and its partner's at mirrored columns, gives a net that both members share one trunk on the axis or one on each side, and puts a net and its partner on one track. The layout script compares each held gate and x with its partner, layer by layer, in drawn length and in the nets beside it, and stops when any figure differs by more than 1 %. Each held net's extracted wiring now equals its partner's within 0.01 %.

**P held gates took 10 to 14 fF from vssa.** Their tracks and stubs ran over the substrate, so a P gate moved with vdda ripple by that share. The wiring to anything but vdda was 1.2 % of a P coarse gate and 7.5 to 8.3 % of a P fine gate (5faefd2). An nwell on vdda now lies under the P pair's held rows and channels, from the gate-switch row to 3 um past the quad's edge, merged with the memories' wells that tie it, and cut round each nfet switch with 0.13 um to its guard ring. That alone left 5.3 fF on a fine gate, because the nfet switches' body stubs (vssa) ran 22 um beside the held stubs. A switch whose body is not the held rail now sends its body out beside its gates, and a stub of the rail runs between the two members' held stubs at the axis, where the body stubs used to part them. A P fine gate then keeps 1.25 fF off vdda (0.94 %) and a coarse gate 4.15 fF (0.34 %). Three parts of this are in the device cells and none is in the routing. First, Magic takes the met4 top plate of a MIM as area capacitance to the substrate, since the capm region sits on its metal3 plane and no overlap rule names it: a 7 x 7 um MIM alone, over an nwell tied to its bottom plate, gives 0.345 fF to the substrate, and the MIMs give 0.42 fF of the fine gate's vssa and 1.96 fF of the coarse gate's. Second, S3 and its dummy (S4 and its dummy on the coarse gate) give 0.33 to 0.40 fF to vssa inside their cells. Third, the memory cell's gate fingers run beside its drain strips, which gives 1.64 fF from the coarse gate to x. The N gates keep 0.19 % (coarse) and 0.37 % (fine), mostly from x and from the reverse diodes' wells on vbn.

**The planted gate swap no longer reaches LVS.** The symmetry check of the layout script finds the top plate of N1's fine-gate capacitor on N2's fine gate (the slip of tests/faults/layout_gate_swap.patch) and stops before the GDS is written, so the fault's build fails, which signoff does not count as a catch. The fault must be given as a command that expects the script's message, or be replaced by a slip that both members share.

The planted fault is now `tests/faults/layout_fine_plate_on_coarse.patch`: in both members the top plate of each N fine-gate capacitor is wired to the copier's own coarse gate. The members stay alike, DRC stays clean and LVS finds the missing capacitors on the fine gates.

**Held-gate shares counted the devices' own capacitance as wiring.** `lescad.heldcaps` took every extracted capacitor on a held gate as wiring, so the P fine gate's 0.94 % at 9e27830 included the MIM's top plate, the switches' li strips and the memory's gate fingers beside its drain. The layout script now also extracts the device cells as placed, over the drawn wells and without any wiring, with each terminal of each instance labelled apart, and writes `build/layout/lescad_quad_devices.json`. `heldcaps.report(netlist, devices)` subtracts it and gives a wiring share and a device share for each held gate. Each cell extracted alone was tried first, but it gave the substrate the fringe that the held well takes in the quad (0.42 fF of a P coarse gate), which would have hidden as much wiring. At 9e27830 the wiring share was 0.471 % on the P fine gates and 0.080 % on the P coarse gates, against device shares of 0.472 % and 0.260 %.

**Magic gave the MIM's top plate to the substrate.** A 7 x 7 um MIM alone gives 0.70 fF from its top plate to the substrate, the fringe of the met4 plate's edge past the bottom plate. A met2 plate of the rail under the capacitor moved none of it at the bottom plate's size and left 0.55 and 0.43 fF when it reached 2 and 4 um past it. A met4 ring of the bottom plate 0.4 um from the top plate takes it (0.4 um because met4.5a applies beside a plate over 3 um wide). Each held capacitor is now the kit's MIM inside such a ring, open only where the plate's tab leaves, and the tab runs between two met4 lines of the rail that close beyond its end. The capacitor alone then gives 0.064 fF to the substrate.

**Lone held stubs over the well still reached the substrate.** Magic puts about 14 % of the fringe of a met1 strip on the substrate even 20 um inside an nwell, unless another strip runs beside it: a lone 20 um stub gave 0.25 fF, each of a pair 0.13 fF. Reaching the P well over the channels beside its rows changed little (0.411 to 0.404 fF on a P fine gate). What helped is rail metal beside every held wire. A reverse diode whose body is the held rail sends its body out on both sides of its ring, and a switch whose body is not the held rail gets a rail stub beside each held stub, for which it now has a single body contact. A rail stub runs between the two members' held stubs at the axis of the memory row as well as the switch row. A met1 plate of the rail lies under each held track and its shields, and the shields are bridged between two held nets that share a track.

**Held stubs crossed the switches' guard rings.** The three fine-gate stubs that leave S3 and its dummy crossed the li of the guard ring and the notch in the well, 0.05 to 0.09 fF each to vssa beyond the switches' own capacitance. Drawing the held switches without li on the side of the ring that their held stubs cross brought the P fine gate's wiring to vssa from 0.260 to 0.186 fF, and the rail stubs that the single body contact made room for brought it to 0.096 fF.

**Held trunks crossed the memory drain's track.** The P fine gate's trunk from its track to the memories' gates crossed the track of x, 0.034 fF. Wherever a held trunk crosses the track of a moving net, that track now dips onto a met1 jumper under a met2 patch of the rail, which joins the trunk's guards. A hop of the trunk onto met4 over a met3 plate of the rail was tried first and raised the P fine gate's capacitance to vssa from 0.10 to 0.41 fF, because Magic gives most of a narrow met4 line's fringe to the substrate.

**P switches lined up on their held side made things worse.** With short held stubs, the notches of the nfet switches ran the height of the row beside the capacitors and the reverse diodes, and the P fine gate's wiring share rose from 0.42 to 0.75 %. The switches stay lined up on their gate side.

With these changes the extracted quad of 4426165 gives wiring shares of 0.090 % on the P fine gates, 0.018 % on the P coarse gates, 0.052 % on the N fine gates and 0.042 % on the N coarse gates, with device shares of 0.228, 0.142, 0.206 and 0.131 %, and every held net equals its partner within 0.01 %. The P fine gate's whole capacitance grew from 132.3 to 144.2 fF, nearly all of it to vdda.

**Bus left the window in compares at ff_hot and ss_cold.** The convert bench saw 931 mV on bus_b in bit 10 of code 512 at ff_hot. Three causes add up. First, the difference current was not constant: bit 1 of code 512 was decided 0 (about 40 nA of systematic offset at ff_hot from the class 3 step on bus_a, which settles for about 15 ns after the reset release), so the residue sat just above 2U and its excess doubled each bit. The N copies of P1 + P2 - 2U near 2U at ff_hot also came out 0.15 to 0.2 uA high, because their fine step had not settled when S3 opened (bus_a at 0.48 V, near the compliance of the sink units). The difference reached 43 uA in bit 10 against a source clamp of about 40 uA, and the bus collapsed. Second, the clamp's internal nodes idle at the rails, so it takes 8 to 15 ns to turn on, during which 10 uA moves the bus 200 to 260 mV. Third, its deadband depended on the ratio of vbn units to tail units, which moved over corners, and 10 uA held the bus at 95 to 115 mV. The clamp tail is now 10 units and the deadband sinks are units of a tail unit: 10 uA holds the bus at 70 to 90 mV, 40 uA at 150 to 260 mV instead of collapsing, and the turn-on peak is 135 to 200 mV (comparator alone with the bank, 230 fF on each bus). The first two causes lie outside the comparator and stand as findings.

**Sink clamp rang with a 30 uA tail.** Doubling the tail to 15 units doubles the pair's gm, and near its onset the sink clamp then swung between 15 and 130 mV at ss_cold with a period of about 5 ns, because the diode node of the output mirror carries almost no current there and its pole falls far below the loop's crossover. The tail was kept at 10 units, where the ripple near onset stays within 20 to 40 mV.

**The open sensor read 1 or 2.** In the CI run of 62c2583 the recovery bench's first frame at 0 A read 1 at tt and 2 at ff_hot, against 0; earlier runs of this issue had read 0, and what moved it between them was not traced. The code was not at fault. 0 A sits on the lower edge of code 0, so any offset of +1 LSB reads 1. The clamp currents of every compare, taken with probes outside CI, put the converter's offset at 0 A at +0.55 LSB at ss_cold, +1.14 LSB at tt and +2.45 LSB at ff_hot. Of this, 0.55 LSB is the 10.7 nA that the input's 0.107 V drives through the sensor's 10 Mohm. The rest is the fine loop still settling when S3 opens (the copy error, 0.07 % at ff_hot, adding with one sign at every step) and source unit 0 giving more on bus_a than on bus_b. The input stage now removes a pedestal of 32 nA (1.6 LSB) beside its standing-bias sink, which brings the offset to -1.05 to +0.85 LSB and the open sensor to 0 at ss_cold, tt and ff_hot. The spread of 1.9 LSB over the corners remains, and with it a margin of only 0.15 LSB at ff_hot (doc/attempts/overrange_code.md).

**A W=0.42 L=20 nfet stops ngspice at ss_cold.** The first pedestal device, nfet_01v8 W=0.42 L=20, ran at tt and ff_hot, but at ss (-40 C) ngspice stopped with "Fatal: Pclm = -0.0043 is not positive" in BSIM4 parameter checking, and L=40 has no model bin at W=0.42 or 0.5. The pedestal is two W=0.6 L=20 devices in series, which run at all three corners (input stage with the bank, DC).

## Model

**SNDR below 54 dB at tt and ff_hot.** With the block parameters of each corner and the noise estimates from .noise drawn at every copy, the sndr bench read 53.58 dB at tt, 54.07 dB at ss_cold and 52.81 dB at ff_hot. With the noise off the same runs read 58.02, 57.51 and 56.57 dB, and with b1 decided on the current that N2 holds 54.46, 55.15 and 53.75 dB. The sampled noise of the copies (12.4 nA for an input copy, 15.9 nA for an N copy and 17.7 nA for a P copy at tt) sets the figure, against the 9.2 nA a copy that the SNDR budget assumed; this is the same shortfall as the noise_input_referred row. It is not mended.

**A deck title stopped the parameter script.** ngspice echoes a deck's title as "Circuit: ...", and the log check stops on any line that holds the word error, so the copy deck's first title failed every run. Deck titles now avoid the word.

**The first bank fault did not simulate.** A mirror half of L = 21 um has no model bin for the 01v8 pfet at W = 84 um, so the planted fault stopped ngspice, which signoff does not count as a catch. The fault now draws that half at L = 19 um.
