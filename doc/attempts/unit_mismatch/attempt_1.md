# Unit mismatch, attempt 1

Run: `signoff sim -j 2 signoff/lescad.toml units --corner tt --at unit=0,1,2,3,4,5`, 30 samples, on commit 0f5b4f6, worst -0.675 % (unit 4). The per-unit figures of all three attempts and the analysis of the area the row would need are in the unit mismatch record one level up.

This is the bank as it first landed: single-device cells, and the P reference gate driven by a five-transistor regulation amplifier that held p2 at vbn through a 200 kohm resistor R1. The sinks match the Pelgrom estimate for their cells (3 sigma of about 0.42 %). The sources are worse because the amplifier's input offset, 4.1 mV sigma in a 30-sample scratch run, drives current through R1 into vbn rather than into the feed. A 1 mV offset moved every source unit by 0.025 %, which makes the amplifier worth 0.10 % sigma on its own.
