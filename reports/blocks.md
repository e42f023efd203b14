# Routed blocks

Made by `python3 -m ixfold.blocks gcd=build/block/gcd gcd_kit=build/block/gcd_kit:gcd --out reports/blocks.md` at commit 611272a.

Each block was read from its final database, SDC and SPEF by OpenROAD with the kit's typical Liberty and ours, with propagated clocks. A gated net's buffers are the kit buffers, inverters and delay cells between a clock gate's output and the registers it reaches. Clock skew is the largest difference of clock arrival between two registers, and the gated-against-ungated skew the largest between a register behind a clock gate and one that is not. Power is OpenSTA's at its default activity, the clock row being its clock network group. A figure where the first block is worse than the last is a miss.

| figure | gcd | gcd_kit |
|---|---|---|
| our clock gates | 2 | 0 |
| kit clock gates | 0 | 2 |
| buffers under gated nets | 0 | 10 |
| worst setup slack (ns) | 0.126 | 0.153 |
| worst hold slack (ns) | 0.314 | 0.321 |
| clock skew (ps) | 32.6 | 40.6 |
| skew, gated against ungated (ps) | 32.6 | 40.6 |
| total power (uW) | 1421.8 | 1710.7 |
| clock power (uW) | 386.8 | 672.4 |

## Clock gates

| block | instance | cell | buffers | registers | buffer cells |
|---|---|---|---|---|---|
| gcd | dpath.a_reg._1_ | ixf_icg_8 | 0 | 16 | none |
| gcd | dpath.b_reg._1_ | ixf_icg_8 | 0 | 16 | none |
| gcd_kit | dpath.a_reg._1_ | sg13g2_lgcp_1 | 5 | 16 | sg13g2_buf_8, sg13g2_buf_8, sg13g2_buf_8, sg13g2_buf_8, sg13g2_buf_8 |
| gcd_kit | dpath.b_reg._1_ | sg13g2_lgcp_1 | 5 | 16 | sg13g2_buf_8, sg13g2_buf_8, sg13g2_buf_8, sg13g2_buf_8, sg13g2_buf_8 |

## Misses of gcd against gcd_kit

- worst setup slack (ns): 0.1259 against 0.1531
- worst hold slack (ns): 0.3139 against 0.3208
