# Offset variance of the device groups of lpf_iq at ss

Made by `coast-sizer variance --corner ss --runs /tmp/t/spec_final2/spec/mc --jobs 6 --out build/variance --table build/variance/variance.md --json build/variance/variance.json` from the 50 samples at ss in `/tmp/t/spec_final2/spec/mc`, rerun in `build/variance`.

## 1. Offset terms

Every sample was rerun on a copy of the kit's models whose mismatch calls always draw, once with every device on and once with the mismatch of each device group off. A group's part of a sample's I offset is the difference of the two offsets, and its sigma is the sample standard deviation over the 50 samples. A group is checked where its sigma is at least 10 % of the offset sigma, and must then be within 15 % of the sizer's. The root sum of the sizer's sigmas must be within 15 % of the offset sigma.

With 50 samples a measured sigma has a standard error of about 10.1 %, so a correct sizer term still misses the 15 % limit with a probability of about 14 %.

The sigma of each group and the totals are given in the table below.

| Group | Measured sigma (mV) | Sizer's sigma (mV) | Ratio | Verdict |
|---|---:|---:|---:|---|
| HBT pair of XINA, biquad A input | 0.6465 | 0.6053 | 1.068 | pass |
| HBT pair of XFBA, biquad A feedback | 0.6069 | 0.6053 | 1.003 | pass |
| HBT pair of XINTA, biquad A integrator | 0.4224 | 0.4082 | 1.035 | pass |
| HBT pair of XINB, biquad B input | 0.7584 | 0.6106 | 1.242 | MISS |
| HBT pair of XFBB, biquad B feedback | 0.5828 | 0.6106 | 0.954 | pass |
| HBT pair of XINTB, biquad B integrator | 0.3066 | 0.2546 | 1.204 | MISS |
| Re halves of the six transconductors | 0.5644 | 0.4608 | 1.225 | MISS |
| Node loads: load sources and gate replica | 0.7846 | 0.7963 | 0.985 | pass |
| Tails of the six transconductors | 0.0039 | – | – | not checked |
| Node loads: common-mode feedback | 0.0000 | – | – | not checked |
| Bias cell (XB) | 0.0521 | – | – | not checked |
| Root sum of the groups | 1.7059 | 1.5989 | 1.067 | |
| Offset | 1.7828 | 1.5989 | 1.115 | pass |

## 2. Residual

The group variances sum to 2.9102 mV², against 3.1784 mV² of the offset, which leaves 8.4 % of the offset variance to cross terms and to the devices outside the study (the damping resistors, the capacitor arrays and the other channel). The remainder of each sample, its offset less the sum of its group parts, has a sigma of 0.0517 mV.

6 of 9 checks pass.
