| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wrong bits after restore, pairs at 0 V and +0.1 V in both orders | at most 0 | 0 | bits | tt | 0 | 0 | met |
| Smallest correct-sign bitline differential at SAE, pairs at 0 V and +0.1 V | at least 50 | 142.03 | mV | ff_hot | 142.03 | 274.59 | met |
| Wrong bits after restore, every mismatch sample | at most 0 | 0 | bits | tt sample 1 | 0 | 0 | met |
| Smallest correct-sign bitline differential at SAE, every mismatch sample | at least 50 | 108.52 | mV | sf_cold sample 15 | 108.52 | 249.19 | met |
| Wrong bits after restore at the ends of the CG read window | at most 0 | 0 | bits | tt vcg=1.3 | 0 | 0 | met |
| RE to the last Q within 10 % of its final level | at most 50 | 15.139 | ns | ss_hot | 8.7816 | 15.139 |
| RE to valid Q, every mismatch sample | at most 50 | 15.755 | ns | ss_cold sample 29 | 11.491 | 15.755 | met |
| Energy per bit of one restore, CG charge counted at VDD | at most 0.5 | 0.92878 | pJ | fs_hot | 0.63316 | 0.92878 | missed |
| Supply current with restore disabled, CG at 0 V, worst stored pattern | at most 50 | 1.6163 | nA | ff_hot | 0.52397 | 1.6163 | met |
| Extracted C(FG, aggressor) of the FiCC over that of an uncaged comb of equal C | at most 0.2 | 0 |  | tt | 0 | 0 | met |
| C(FG, CG) of the uncaged comb over that of the FiCC | at least 0.9, at most 1.1 | 1.0279 |  | tt | 1.0279 | 1.0279 | met |
| Coupling ratio against the tenfold reduction reported for FiCC | at most 0.1 | 0 |  | tt | 0 | 0 | met (stretch) |
| Wrong bits over stored and restored patterns 00, FF, 55, AA | at most 0 |  | bits |  |  |  | not measured |
| Largest voltage across any thin-oxide device during erase, program and CG ramps | at most 1.98 |  | V |  |  |  | not measured |
| Extracted C(FG, CG) over the C that libcage predicts | at least 0.7, at most 1.4 | 0.96504 |  | tt | 0.96504 | 0.96504 | met |
| Sigma of the CG-referred pair offset over the sigma that libcage predicts | at least 0.6, at most 1.6 | 1.0742 |  | tt, sigma of 40 samples | 1.0742 | 1.0742 | met |
| Simulated restore time over the time that libcage predicts | at least 0.7, at most 1.4 | 2.0717 |  | tt | 2.0717 | 2.0717 | missed |
| Register area, 100 um2 per bit | at most 800 | 4758.5 | um2 | the bounding box of nvreg8 | 4758.5 | 4758.5 | missed (stretch) |
