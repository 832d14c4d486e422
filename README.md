# alctac

alctac is a hard macro for a buck-converter controller on SKY130. Once per
switching cycle, at up to 4 MS/s, it measures the signed dead time between the
high-side and low-side gate-drive edges with 20 ps per LSB over ±2.4 ns, from
1.7 to 1.9 V and -40 to 125 C. The code is 128 for a zero interval and grows
when ls_edge comes later.

Each edge is captured by a kit flip-flop. The first capture releases the
integrator reset and both level-shifter presets, and each capture steps its
capacitive level shifter by Va, a capacitor ratio of vref, after a matched
delay. A source-degenerated NMOS Gm cell turns the difference of the two
level-shifter outputs into a current, and a folded-cascode OTA with the trimmed
Cint in feedback integrates it. An RC window of the Gm's resistor segments and
a copy of the Cint bank stops the integration about 7 ns after the first edge,
so the held output is proportional to the interval. An 8-bit differential
CDAC samples it and a StrongARM comparator resolves it under the control of
sar_ctrl, which is SystemVerilog run inside ngspice through d_cosim.

## 1 Block diagram

```
hs_edge --+                          +-- level_shifter --+
          +-- timing (kit cells,  ---+                   +-- gm_cell --> integrator (ota, cmfb, --> cdac --> comparator
ls_edge --+    RC window)            +-- level_shifter --+       ^        trim_bank x 2)             ^           |
               |  preset, rst_int, step_hs, step_ls, stop     bias                                   |           v
               +-- win_done, cap_hs, cap_ls ---------------------------------------------------> sar_ctrl --> code[7:0], valid, lost
```

## 2 Results

RESULTS_TABLE

## 3 Use

Two commands do all the set-up they need:

| Command     | What it does |
|-------------|--------------|
| `make run`  | Trims the simulated die at 27 C and 1.8 V with the production procedure, then converts zero and nine intervals from -2.4 to +2.4 ns at the typical corner, and prints the codes and their errors |
| `make test` | Runs the pytest tests, then `signoff run` on every configuration in signoff/ |

`signoff` is a tool this project needs: it runs the benches at every corner
and holds each figure to the specification. Only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which lists every row and part not met or not built yet.
