# Unit mismatch, attempt 2

Run: `signoff sim -j 2 signoff/lescad.toml units --corner tt --at unit=0,1,2,3,4,5`, 30 samples, on commit 1ee2e20, worst -0.277 % (unit 2), the bank as it stands. The per-unit figures of all three attempts and the analysis of the area the row would need are in the unit mismatch record one level up.

Three changes were made:

- The amplifier and R1 were replaced by an nfet source follower from p2 to the P mirror gate, with a 40 pF MIM on p2 as the dominant pole. The follower draws no current from p2, so the P reference copies the feed exactly and no offset reaches the units.
- The N cells went from gm/ID 10.4 to 9.4 (W/L 2 instead of 2.4). A cell at W/L 1.5 (gm/ID 8) was also tried, but its mains left saturation at ff_hot with their drains at 0.28 V: the sinks then read -0.09 % at the reset level of bus_a.
- Every cell became two series halves of L = 20, which gives 3.3 times the N area and 4 times the P area at the same inversion level. The halves of each cell sit at point-symmetric positions of a two-row array, as the comments of `spice/lescad_bank.spice` state for the layout. Common-centroid placement cancels linear gradients only. The kit's mismatch model has no gradient term, so it changes no simulated figure.

The measured spread agrees with Pelgrom's estimate (sinks 0.20 %, sources 0.25 %).
