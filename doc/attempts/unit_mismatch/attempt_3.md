# Unit mismatch, attempt 3

Run: `signoff sim -j 2 signoff/lescad.toml units --corner tt --at unit=0,1,2,3,4,5`, 30 samples, on commit eb109e0, worst -0.214 % (unit 4), reverted. The per-unit figures of all three attempts and the analysis of the area the row would need are in the unit mismatch record one level up.

Every cell became three series thirds at the same W/L (2.25 times the area of attempt 2), the follower sink went to 40 uA and the p2 MIM to 60 pF, to keep the loop above 55 deg. The spread fell by the expected factor of 1.5, but the N and P gate charge doubled the start-up time to 27 us after a late iref. The start-up bench then needs a longer power-on reset hold and a longer wait after iref, and it no longer fits its CPU budget, so the bank went back to attempt 2 (commit 81a7479).

A cheaper version was also tried in a scratch copy, with only the shared cells (reference, feed and P reference) built as three thirds. It read the sinks 2.5 % and the sources 1.4 % high. The ratio of a three-third cell to a two-half cell is not its W/L ratio, so shared cells can only grow by adding identical cells, and with them current.
