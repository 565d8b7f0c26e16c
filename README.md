# Tabrel

Tabrel is one potentiostat channel for an implantable neurochemical-sensing chip, built as a hard macro on IHP SG13G2. It holds the working electrode (WE) at the virtual ground of a current integrator and converts the redox current, full scale ±200 nA, with a current-mode first-order incremental delta-sigma modulator. The 1-bit switched-current DAC feeds the integrating node for one clock cycle in every G and steers to a shunt at vref otherwise, so the range is set by duty cycle (gain modulation) and not by scaling the reference. A conversion lasts G·OSR cycles of the 2 MHz clock, and the ideal code is (OSR-1)/2·(1 + G·Iin/Iref).

The analog blocks run on sg13_hv devices at 3.0 to 3.6 V, the logic on sg13g2_stdcell at 1.08 to 1.32 V, from 0 to 70 C.

## Block diagram

```
          avdd                                                       dvdd
 iref ─► tabrel_dac ──── vn ───► tabrel_bias ── ibamp, ibcmp
         │ ±Iref sources, 6-bit trims, steering and WE reset switches
         │         ▲ up dn rstwe                 trim_p[5:0] trim_n[5:0]
 we ─────┴──► tabrel_integrator (amplifier, C1, C2, auto-zero) ◄── az rstp int
                    │ vout                                       ▲
                    ▼                                            │
              tabrel_comparator ◄── stb ────────────────── tabrel_clkdrv (1.2 V to 3.3 V)
                    │ d                                          ▲
                    └────────────► tabrel_control (SystemVerilog) ┘
                                     clk rst_n gain osr shunt ─► code ready ovr

 electrode: we ── Cdl 100 pF ∥ Rct 100 Mohm ∥ Ifaradaic ── Rs 10 kohm ── counter-electrode drive
```

| Block | File | Contents |
|---|---|---|
| tabrel_integrator | `spice/tabrel_integrator.spice` | Telescopic-cascode amplifier less its input device, C1 (1 pF cap_cmim), plate switches |
| tabrel_comparator | `spice/tabrel_comparator.spice` | Preamplifier, strobed regenerative latch, SR output latch on dvdd |
| tabrel_dac | `spice/tabrel_dac.spice`, `layout/tabrel_dac.py` | Drawn core: reference mirrors, ±Iref sources with cascodes, 6-bit trims, steering switches, WE reset switch, amplifier input device, C2 and the auto-zero switch |
| tabrel_bias | `spice/tabrel_bias.spice` | Cascode mirrors from vn for the integrator and the comparator |
| tabrel_clkdrv | `spice/tabrel_clkdrv.spice` | Seven level shifters with true and complement outputs, break-before-make delays, reset state while dvdd is absent |
| tabrel_control | `rtl/tabrel_control.sv` | Phases, decimator, code, ready and ovr |

`spice/tabrel_channel.spice` wires the five analog blocks. The phase sequence is in `doc/timing.rst`.

## Pins

| Pin | Direction | Supply | Meaning |
|---|---|---|---|
| we | analog | avdd | Working electrode, held at vref by the integrator |
| vref | in | avdd | Electrode potential, the reset level of WE and the DAC shunt: 1.5 V nominal, 1.2 to 1.8 V |
| vmid | in | avdd | Reset level of vout and the comparator threshold, 1.65 V |
| iref | in | avdd | 200 nA reference current, sunk by the macro |
| trim_p[5:0], trim_n[5:0] | in | avdd | Static trim codes of the +Iref and -Iref arrays; 32 is mid-scale |
| clk | in | dvdd | 2 MHz clock |
| rst_n | in | dvdd | Reset, active low |
| gain[7:0] | in | dvdd | G - 1, so G runs from 1 to 256 |
| osr[7:0] | in | dvdd | OSR - 1; OSR below 4 gives no code |
| shunt | in | dvdd | Holds the DAC on the shunt for the whole conversion (untrimmable-offset test) |
| code[7:0] | out | dvdd | Number of decisions of 1 in the last conversion (a 1 when vout is below vmid) |
| ready | out | dvdd | One-cycle strobe when code is updated |
| ovr | out | dvdd | The last code was 0 or OSR - 1 |
| avdd, dvdd, vss | supply | | 3.0 to 3.6 V, 1.08 to 1.32 V, and the one ground of both |

Positive input current flows out of the electrode into `we` and raises the code.

## Results

The figures below come from `signoff sim signoff/tabrel.toml BENCH --corner C` runs with `chgtol=5e-14`. Function, gain modulation, untrimmable offset and trim were run on the schematic (transistors with estimated wire loads) before the drawn `tabrel_dac` was simulated extracted. Stability and noise at tt were run with `tabrel_dac` extracted (capacitance only). A whole `signoff run` on the extracted core at every corner had not finished when this table was written, so no figure here is from the extracted core at ss_cold or ff_hot.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| function | ±3 codes | 0.875 | 0.875 | 0.875 | function, schematic |
| gain_modulation | ±2 codes | 0 | 0 | -1 | gainmod, schematic |
| offset_untrimmable | ±1 nA | 0.303 nA | 0.252 nA | 0.421 nA | shunted, schematic |
| noise (estimate from .noise) | ≤ 1 pA/√Hz | 0.284 | | | noise, extracted core |
| stability_integrate | ≥ 60° | 116.6° | | | stability, extracted core |
| stability_autozero | ≥ 60° | 74.8° | | | stability, extracted core |
| power | ≤ 35 µW | 20.0 µW | | | power, schematic, chgtol=1e-13 |
| startup | ≤ 50 µs | 16.2 µs | | | startup, schematic, chgtol=1e-13 |
| offset_trimmed, gain_error_trimmed | ±4 codes, ±2% | not built | | | trim, schematic |

Untrimmed at tt (trim bench, schematic, both trims at 32): codes 31, 128 and 225, residue-corrected offset -0.11 codes and gain error +0.57%, +Iref 198.81 nA and -Iref 198.81 nA. Over mismatch samples 1 to 4 at tt the residue-corrected offset spans -0.37 to +0.62 codes, the gain error +0.38 to +0.71% and the imbalance -0.44 to +1.09%, with at least 6.8% of trim range in hand. Sample 5 stopped with "timestep too small" in that run, and the bench now reruns such a conversion at the default tolerance.

The drawn `tabrel_dac` (layout script `layout/tabrel_dac.py`, 61,638 um²) passed signoff's DRC and LVS (75 devices, 29 ports), and its auto-zero release charge was 0.10 fC at tt (`signoff sim signoff/tabrel_dac.toml release --corner tt`).

Other records at tt, schematic: an OSR=64 code at +150 nA moves from 55 to 58 over Rs of 2 to 30 kohm and Cdl of 30 to 300 pF (electrode bench); after an input step from -150 to +150 nA the next code is 1 below the settled one, and after a +300 nA conversion (1.8 pC left on Cdl) the next three read +2, +2 and +1 codes off with `ovr` low (history bench), so the two conversions that follow one with `ovr` set must be discarded. WE dips by up to 169 mV and rises by up to 76 mV across Rs at conversion boundaries, while the potential across Cdl moves by under 3 mV (boundary bench).

Rows that are not met, and parts that are not built yet, are listed in `signoff/pending` with their reasons.

## Setting up and running

The project needs, on the PATH: `signoff` (the project's sign-off command), ngspice 45 with XSPICE and its Icarus bridge, Icarus Verilog, Yosys with `read_slang`, KLayout with the PDK's PCells, GNU Make and Python 3 with pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`.

```
make convert    # one conversion of -150, 0 and +150 nA at the typical corner; prints the codes
make layout     # the drawn tabrel_dac, build/layout/tabrel_dac.gds
make plots      # the layout picture doc/tabrel_dac_layout.png, from the built GDS
make test       # unit tests, then signoff run on signoff/tabrel.toml and signoff/tabrel_dac.toml, whole
```

`.ci/run` installs what CI needs and runs `make test`. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Repository

| Path | Contents |
|---|---|
| `spice/` | Block subcircuits and the channel |
| `rtl/` | Conversion control |
| `layout/` | KLayout scripts that draw `tabrel_dac` with the kit's PCells and picture it |
| `bench/` | Channel benches, block benches (`bench/block/`), the co-simulation bank and the phase-table bench |
| `tabrel/` | Ideal-code formula, code reader and the kit-cell netlister |
| `signoff/` | Sign-off configuration, the locked limits' copy and the pending list |
| `tests/` | Unit tests, their cases, and the planted faults (`tests/faults/`) |
| `doc/` | Design review, design failures, crossings, phase timing, CPU time and the layout picture |
