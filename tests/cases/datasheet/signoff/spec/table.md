| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest DNL over all 64 codes | at most 0.5 | 0.0031 | LSB | ss_hot_low | 0.0008 | 0.0031 | met |
| smallest DNL over all 64 codes | at least -0.5 | -0.0042 | LSB | ff_cold_high | -0.0042 | -0.0007 | met |
| largest DNL, mismatch samples | at most 0.5 | 0.1 | LSB | tt sample 1 | 0.05 | 0.1 | met |
| charge mismatch, mismatch samples | at most 1 | 0.034 | % | tt sample 2 | 0.021 | 0.034 | met |
| unfiltered output current deviation under 100 mV steps | at most 0.5 | 0.07 | LSB | ff_cold_high | 0.048 | 0.07 | met |
| largest INL, mismatch samples | at most 0.5 | 0.1 | LSB | tt sample 1 | 0.05 | 0.1 | met (stretch) |
| channel bounding box | at most 100000 | 39627 | um2 | the bounding box of stim_channel | 39627 | 39627 | met (stretch) |
| highest sink-node voltage of the compliance sweep | at most 3.5 | 3.02 | V | sf_cold_split | 2.21 | 3.02 | met |
| cathodic sink current above half its value | at least 159, at most 161 | 159.9 | us | ss_hot_low | 159.9 | 160 | met |
