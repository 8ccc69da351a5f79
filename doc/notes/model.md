# Real-number model

The model is a set of event-driven SystemVerilog block models (`real` quantities, Icarus `-g2012`, time
unit 1 ps and precision 1 fs) placed around the real loop logic. Each block reads its corner parameters by
name from one file, given on the command line as `+model_params=FILE`, with one name and one number in SI
units a line. A missing or unreadable entry stops the run with `$fatal`.

## Block models

| Module | File | Stands for |
|---|---|---|
| `dco_model` | model/dco_model.sv | DCO level (bias, band and fine DACs, ring) |
| `injection_model` | model/injection_model.sv | `ref_buffer` and `cscs` |
| `divider_model` | model/divider_model.sv | `fb_divider`, and the free-running divide-by-16 of `pwc_counter` |
| `pfd_model` | model/pfd_model.sv | `pfd_bb` with its dither load |
| `pwc_model` | model/pwc_model.sv | PWC level (counter slots, integrators, trim DAC, StrongARM) |
| `model_params` | model/model_params.sv | package that reads the parameter file |
| `datum_inject_model` | model/datum_inject_model.sv | top: reference, reset, the blocks, the logic and the checks |

### Ports

| Module | Port | Dir | Type | Use |
|---|---|---|---|---|
| `dco_model` | `band`, `fine` | in | logic [4:0], [7:0] | DAC codes |
| | `kick_event`, `kick` | in | logic, real | each toggle of `kick_event` adds `kick` cycles to the ring's phase |
| | `ring_clk` | out | logic | rises at each rising crossing of p1 − n1, falls half a cycle later |
| | `frequency` | out | real | free-running frequency at the present codes (Hz) |
| `injection_model` | `ref_clk`, `inj_en` | in | logic | reference at `ref_in`, injection enable |
| | `ring_clk`, `frequency` | in | logic, real | from `dco_model` |
| | `kick_event`, `kick` | out | logic, real | to `dco_model` |
| `divider_model` | `ring_clk`, `nsel` | in | logic, logic [1:0] | N = 14, 16, 18 for nsel 0, 1, 2 (3 gives 18) |
| | `fb_clk`, `div16_clk` | out | logic | feedback clock (high for 8 ring cycles), ring / 16 |
| `pfd_model` | `ref_clk`, `fb_clk`, `dither` | in | logic, logic, logic [2:0] | |
| | `early` | out | logic | 1 when the reference (delayed by the dither) came first, updated 30 ps after the fb edge |
| `pwc_model` | `align`, `mode_trim`, `inj_en`, `trim`, `nsel` | in | logic | from the logic; `trim` is two's complement |
| | `frequency` | in | real | from `dco_model` |
| | `dec` | out | logic | 1 when EN (or slot 1 in trim mode) is wider after offset and trim |

### Parameters

| Name | Unit | Used by | Meaning |
|---|---|---|---|
| `dco_freq_hz` | Hz | dco | free-running frequency at the calibrated code |
| `dco_band`, `dco_fine` | code | dco | the calibrated code |
| `dco_kdco_hz` | Hz | dco | frequency step of one fine code |
| `dco_band_codes` | fine codes | dco | one band step in fine codes |
| `dco_start_cycles` | cycles | dco | ring phase at time zero |
| `inj_flip_delay_s` | s | injection | `ref_in` to the switch's flip |
| `inj_pdr_points` | | injection | number of PDR points (3 to 64) |
| `inj_pdr_phase_K`, `inj_pdr_shift_K` | deg | injection | PDR point K: ring phase at the flip and the phase advance it leaves |
| `pfd_dither_step_s` | s | pfd | reference delay per dither code |
| `ref_hz` | Hz | pwc, top | reference frequency |
| `pwc_offset_s` | s | pwc | comparator offset, positive when slot a (EN) looks wider |
| `pwc_trim_step_s` | s | pwc | width moved by one trim code |
| `pwc_sign` | +1 or −1 | pwc | measured decision sign, +1 when dec rises for a wider slot a |
