# Demux bench results

These figures come from `bench/characterise/demux_bench.py` with the slicer stand-in `slicer_standin.sp` (not the transistor slicer) at trim code 64, fixed seed 20261 and wire = 1. Slack is the margin at a flop's input against its capturing clock edge at VDD/2, less 25 ps. The q outputs hold the word sampled 2 ck2 cycles before the rising ck2 at which they are read, counted from the ckd edge that samples s0 (that edge also raises ck2). Power is drawn from the demux supply alone, since its clock inputs are charged by the clock buffers.

| corner | setup slack (ps) | hold slack (ps) | q stable before / after ck2 (ps) | bit errors | bits checked | power (mW) | edge slicer c2q max (ps) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 44.4 (odd_edge_rank1) | 58.3 (even_edge_out2) | 191 / 301 | 0 | 240 | 0.071 | 78 | 150 |
| ss_hot | 32.6 (odd_edge_rank1) | 43.0 (even_edge_out2) | 168 / 320 | 0 | 240 | 0.066 | 97 | 140 |
| ss_cold | 30.9 (odd_edge_rank1) | 45.9 (even_edge_out2) | 172 / 317 | 0 | 240 | 0.063 | 97 | 143 |
| ff_hot | 52.4 (odd_edge_rank1) | 62.1 (even_edge_rank2) | 203 / 290 | 0 | 240 | 0.084 | 66 | 142 |
| ff_cold | 51.2 (odd_edge_rank1) | 60.4 (even_edge_rank2) | 205 / 288 | 0 | 240 | 0.079 | 66 | 133 |

## Worst slack of each flop over the corners

| flop | clock | setup slack (ps) | hold slack (ps) |
| --- | --- | --- | --- |
| divider | ckd | 73.2 | 115.8 |
| retime | ckdb | 51.9 | 125.6 |
| even_up_rank1 | ckdb | 63.5 | 108.8 |
| even_up_rank2 | ckd | 84.3 | 107.4 |
| even_up_early | ck2db | 110.3 | 78.7 |
| even_up_late | ck2d | 105.8 | 89.0 |
| even_up_out1 | ck2b | 357.0 | 82.7 |
| even_up_out2 | ck2b | 111.8 | 324.2 |
| even_lo_rank1 | ckdb | 60.8 | 106.9 |
| even_lo_rank2 | ckd | 84.3 | 107.4 |
| even_lo_early | ck2db | 110.3 | 78.3 |
| even_lo_late | ck2d | 105.8 | 88.6 |
| even_lo_out1 | ck2b | 357.0 | 82.7 |
| even_lo_out2 | ck2b | 111.9 | 324.2 |
| odd_up_rank1 | ckd | 60.2 | 108.7 |
| odd_up_rank2 | ckdb | 84.3 | 107.3 |
| odd_up_early | ck2 | 115.5 | 64.9 |
| odd_up_out1 | ck2b | 220.7 | 222.5 |
| odd_up_out2 | ck2b | 129.4 | 43.3 |
| odd_lo_rank1 | ckd | 60.9 | 108.0 |
| odd_lo_rank2 | ckdb | 84.4 | 107.3 |
| odd_lo_early | ck2 | 115.7 | 65.3 |
| odd_lo_out1 | ck2b | 220.7 | 222.8 |
| odd_lo_out2 | ck2b | 130.2 | 43.8 |
| even_edge_rank1 | ckeb_late | 30.9 | 115.3 |
| even_edge_rank2 | ckdb | 117.5 | 60.4 |
| even_edge_early | ck2 | 115.5 | 64.9 |
| even_edge_out1 | ck2b | 220.8 | 222.8 |
| even_edge_out2 | ck2b | 129.8 | 43.0 |
| odd_edge_rank1 | cke_late | 30.9 | 115.3 |
| odd_edge_rank2 | ckeb | 55.0 | 122.9 |
| odd_edge_early | ck2 | 53.1 | 127.1 |
| odd_edge_out1 | ck2b | 220.7 | 222.1 |
| odd_edge_out2 | ck2b | 67.7 | 106.3 |
