# Celer-Rail

Celer-Rail is a capacitor-less 1.4 V low-dropout regulator on SKY130 for the
always-on domain of a low-power radio. It runs from 1.65 to 1.95 V, supplies 0
to 5 mA into 0 to 100 pF over -40 to 85 C, and takes its 0.7 V reference from
outside. An NMOS gain stage M13 with a diode load Ma, a scaled copy of the pass
device MP, sits between the error amplifier and the pass gate, so the pass gate
follows supply ripple and MP's source-gate voltage stays still at light load
as at full load.

The amplifier's bias follows the load. A copy MT of the pass device carries
1/80 of its current into the amplifier, where a dead zone, a gain of three
and a limit turn it into tail and top-source current, so the loop is slow and
stable at no load and faster at 100 uA. Inside Ma's diode a cascode Mc, whose
gate vbx is the pass gate less a shift and filtered, holds Ma's drain quiet,
so Ma's source-drain voltage carries the supply ripple as MP's does and the
two output conductances cancel. A slew assist, `celer_boost`, pushes and pulls
the amplifier output on fast output edges. While a rising supply has no bias
yet, a hold node in the same block keeps the amplifier output at vss and the
push off, so the amplifier's start-up tail brings the output up from a defined
state whatever charge the core kept from an earlier power-off. The core
(amplifier, gain stage, assist and Cc) is drawn by a script and simulated from
its extraction. A power-down with a defined wake-up and a 3-bit output trim
are run by the controller `celer_ctrl` (SystemVerilog), which goes through the
kit's stock OpenROAD flow and is co-simulated in ngspice during the wake-up
bench. A Python model of the loop is compared with the transistors. The
Celer-Rail datasheet (`doc/datasheet.rst`) describes the product and its
figures.


## 1. Block diagram

```
 vin ─┬──────────────┬────────────────────────┬──────────────┬─────────────┐
      │              │                        │ Ma (diode)   │ MP          │ MT (MP/80)
      │              │                        x              │             │
      │              │             vbx ──► Mc (cascode)      │             │
  ┌───┴───┐ nb pc ┌──┴────────────────┐  ea   ├──── gate ────┼─────────────┤ celer_pass
  │ bias  ├──────►│ folded-cascode EA ├──► M13 (celer_gain)  │             │
  └───┬───┘    nc │ lvt pair          │◄────────── track ────┼─────────────┘
      │           └──┬──────────┬─────┘  ▲ push/pull         ├───── vout
 vref ┼──────────── inp      nodea ◄── Cc (MIM, 3.7 pF) ◄────┤
  fb ─┼──────────── inn              celer_boost ◄── vout ───┤
      │                                   fb ◄── divider ◄───┘
 vss ─┴─────────────────────────────────────── (2 x R, res_high_po)
```

The blocks are one SPICE file each in `circuits/`. The table below gives
their ports in the order of the `.subckt` line.

| Block | Subcircuit | Ports |
|---|---|---|
| Bias | `celer_bias` | vin vss nb pb pc nc pd pdb |
| Error amplifier | `celer_ea` | vin vss inp inn out nodea nb pc nc track |
| Gain stage | `celer_gain` | vin vss in gate nb pd pdb |
| Slew assist | `celer_boost` | vin vss vref fb vout ea nb pdb |
| Core | `celer_core` | vin vss vref fb vout gate track nb pc nc ea pd pdb |
| Pass device | `celer_pass` | vin gate vout track |
| Divider | `celer_divider` | vout fb vss vin s0 to s7 sb0 to sb7 |
| Power-down clamps | `celer_clamp` | vin vss pd pdb ea gate |
| Switch drivers | `celer_drive` | vin vss pd_in tap0 to tap7 pd pdb s0 to s7 sb0 to sb7 |
| Regulator | `celer_rail` | vin vout vref vss pd tap0 to tap7 |
| Controller | `celer_ctrl` (`logic/`) | clk rst_n en vref_ok trim_load trim_code[2:0] pd ready tap[7:0] |

No core device uses pb, because the top sources take their gate from their
own diode, which carries the base and the tracked current alike. pb stays a
port of the bias. The amplifier output `ea` is a port of the core so that its
power-down clamp sits outside the drawn block, in `celer_clamp`; the
architecture places it in the amplifier. The benches tie `pd` to vss and
select code 100 (tap4 at vin).

## 2. Results

The table below gives each row of the specification as the worst over the
corners named. Every figure comes from the whole sign-off run
`signoff run signoff/celer_rail.toml` made by `.ci/run` on a clean clone,
with celer_core extracted from its layout and the other blocks as schematics
(the run's own report labels these rows "on the schematic"; the pending list
holds that as a 'tool:' item). Rows marked open stand in `signoff/pending`.

| Row | Limit | Figure | Corner | Level | Status |
|---|---|---|---|---|---|
| Output error, 0 to 5 mA, 1.65 to 1.95 V (typical) | at most 3 % | 0.26 % | tt | extracted core | met |
| Output error, 0 to 5 mA, 1.65 to 1.95 V | at most 3 % | 0.69 % | ff_hot | extracted core | met |
| Output error at 1 mA with mismatch, 30 samples | at most 3 % | 1.91 % (sample 20) | ss_cold | extracted core | met |
| Rejection at 100 kHz, 100 uA, 100 pF | at least 30 dB | 35.8 dB (37.0 tt, 41.8 ss_cold) | ff_hot | extracted core | met |
| DC rejection at 100 uA | at least 50 dB | 64.6 dB | ff_hot | extracted core | met |
| DC rejection at 5 mA | at least 50 dB | 64.7 dB | ss_cold | extracted core | met |
| DC rejection spread, 100 uA to 5 mA | at most 6 dB | 27.6 dB (3.1 at tt and ff_hot) | ss_cold | extracted core | open |
| Rejection at 1 MHz, 100 uA (stretch) | at least 20 dB | 15.0 dB | ss_cold | extracted core | missed |
| Phase margin, 0 to 5 mA, 0 and 100 pF | at least 50 deg | 51.7 deg | ff_hot | extracted core | met |
| Load-step undershoot, 100 pF | at most 300 mV | 881 mV (739 tt, 762 ss_cold) | ff_hot | extracted core | open |
| Load-step settling to 1 % | at most 5 us | 9.05 us | ss_cold | extracted core | open |
| Dropout at 5 mA, ss, -40 and 85 C | at most 220 mV | 65 mV | ss_cold, 85 C | extracted core | met |
| Start-up to 90 %, 10 us ramp | at most 30 us | 26.8 us | ss_cold | extracted core | met |
| Start-up overshoot, 10 us ramp | at most 5 % | 2.84 % | ff_hot | extracted core | met |
| Bias start-up to 90 %, 10 us ramp | at most 30 us | 11.3 us | ss_cold | extracted core | met |
| Quiescent current, no load | at most 40 uA | 39.0 uA | tt | extracted core | met |
| Quiescent current, no load (stretch) | at most 25 uA | 39.0 uA | tt | extracted core | missed |
| Model against transistors, rejection at 100 kHz, 100 uA | at most 3 dB | 0.51 dB | tt | model against extracted core | met |
| Logic bench failures | 0 | 0 | none | RTL | met |
| Unknown outputs after reset | 0 | 0 | none | RTL | met |
| Setup slack, slow and fast, 5 % derate | at least 0 | 57.6 ns | flow corners | routed | met |
| Hold slack, slow and fast, 5 % derate | at least 0 | 0.156 ns | flow corners | routed | met |
| Routing, DRC and antenna violations | 0 | 0 | none | routed | met |

The project's own rows are listed below, from the same run.

| Row | Limit | Figure | Status |
|---|---|---|---|
| `phase_margin_mid_cload`: 3, 10 and 30 pF at every load | at least 50 deg | 58.8 deg (tt, 100 uA, 3 pF) | met |
| `phase_margin_knees`: 20, 40, 200 and 400 uA at 0 and 100 pF | at least 50 deg | 50.9 deg (ff_hot, 200 uA, 100 pF) | met |
| `phase_margin_between_loads`, `gain_margin_between_loads`: 125, 150 and 175 uA at 100 pF | at least 50 deg, at least 6 dB | 50.5 deg (ff_hot, 150 uA), 22.2 dB (ss_cold, 175 uA) | met |
| `phase_margin_input_range`: tt and ss transistors at 1.8 and 1.95 V, -40, 27 and 85 C, 0, 10, 20, 30, 40, 100 and 200 uA, 1 and 5 mA, 0 and 100 pF | at least 50 deg | 51.0 deg (ss, 1.95 V, -40 C, 30 uA, 0 pF) | met |
| `gain_margin`, `gain_margin_mid_cload`, `gain_margin_knees`: the same points as the phase rows | at least 6 dB | 8.17 dB (ff_hot, 100 uA, 0 pF) | met |
| `gain_margin_input_range`: the points of `phase_margin_input_range` | at least 6 dB | 6.65 dB (ss, 1.95 V, -40 C, 100 uA, 0 pF) | met |
| `ringing_0pf`: 20 uA step at 0 pF, every corner | at most 0.1 | 0.041 (ss_cold, no load) | met |
| `load_overshoot`: release from 5 mA to 100 uA in 1 us, 100 pF | at most 300 mV | 542 mV (ff_hot) | open |
| `line_step`: input 1.65 to 1.95 V and back in 1 us, 100 uA and 5 mA, 100 pF | at most 50 mV | 124 mV (ss_cold, 100 uA); 47 mV at worst at 5 mA | open |
| `psrr_100k_mismatch`: rejection at 100 kHz with 30 samples a corner | at least 30 dB | 16.6 dB (ss_cold; 24 of 90 samples below) | open |
| `restart_time`, `restart_overshoot`: 10 us ramp after 3 us or 1 ms of power-off of the settled regulator, 0 and 5 mA, 0 and 100 pF | at most 30 us, at most 5 % | 26.6 us (ss_cold, 1 ms off, no load, 0 pF), 3.57 % (ff_hot, 3 us off, no load, 100 pF) | met |
| `startup_time_high_hot`, `startup_overshoot_high_hot`: the start-up rows at ss, 1.95 V, 85 C | at most 30 us, at most 5 % | 22.5 us (5 mA), 0.86 % (no load) | met |
| `bias_start`: celer_bias alone, 1 ms ramp and live supply | at most 30 us | 0.066 us (ss_cold, live supply) | met |
| `op_agreement`: DC solution against a start from a dead supply, 0, 1 and 5 mA | at most 1 mV | 0.0082 mV (ss_cold, 1 mA) | met |
| `op_agreement_mismatch`: as above at 5 mA, 30 samples | at most 1 mV | 0.013 mV (ss_cold) | met |
| `regulation_mismatch`: output error at 0, 1 and 5 mA with mismatch | at most 3 % | 36.5 % (tt, sample 29, no load; 63 of 90 samples outside) | open |
| `wake_ready_margin`: ready after the output is within 1 %, 0 and 5 mA | at least 10 us | 40.6 us (ss_cold, no load) | met |
| `wake_overshoot`: output overshoot on wake-up | at most 5 % | 2.81 % (ff_hot, no load) | met |
| `wake_long_ready_margin`, `wake_long_overshoot`: wake-up after 1 ms of power-down | at least 10 us, at most 5 % | 44.3 us (ss_cold), 2.85 % (ff_hot) | met |
| `iq_power_down`: supply current in power-down | at most 1 uA | 0.66 uA (ff_hot) | met |
| `trim_step_min`, `trim_step_max`: step between adjacent trim codes, 1 mA | 0.5 to 1.5 % | 0.94 to 1.09 % | met |

The drawn core has its own configuration, `signoff/celer_core.toml`. Its
run (`signoff run signoff/celer_core.toml`) finds no Magic or KLayout DRC
error, an LVS match in netgen and an area of 77,959 um2 (0.078 mm2, against
a plan budget of 0.04 mm2 that no row holds), and catches the planted layout
fault. Its one row, the amplifier's DC gain from vref to `ea` at ss_cold,
reads 51.5 dB (extracted) against the 66 dB that the design review's finding
DR-5 asks for, and stands in the pending list.

The same run plants four faults in copies of the tree, and each is caught:
Cc on the feedback-side folded node (`cc_on_nodeb`, fails `phase_margin`),
Ma at twice MP's length (`ma_length`, fails `psrr_dc_100u`, 30.7 dB at
ff_hot in a single psrr run of a patched copy of the tree, extracted core),
Mc's gate tied to `gate`, a self-cascode whose x follows the input
(`mc_self_cascode`, fails `psrr_100k`, 18.3 dB at worst in the same kind of
run), and `ready` no longer cleared by enable low (`ready_not_cleared`,
fails `logic_bench`).

The Celer-Rail design notes give the causes of the open rows and the
recorded attempts on them, and the Celer-Rail design review findings list
each fault found in the plan with the test or run that covers it.

## 3. Use

These make targets cover the work:

- `make typical` draws the core and runs every bench once at the typical
  corner through `signoff sim`, printing its figures, then lists the rows
  missed. It fails only where a bench could not run or printed no figures.
  `make typical TYPICAL_LEVEL=--schematic` runs the schematic core and needs
  no layout.
- `make test` installs the Python packages that the scripts import, runs the
  unit tests, rebuilds the gm/ID tables, draws the core
  (`build/layout/celer_core.gds`), runs `signoff run signoff/celer_rail.toml`
  and `signoff run signoff/celer_core.toml` whole and prints
  `signoff/pending`. CI runs this target.
- `make layout` draws the core alone, and `make layout-png` renders
  `doc/images/celer_core_layout.png` from it.
- `make currents` prints the amplifier's tail and folded currents and MT's
  current against I_MP/80 at 0, 100 uA, 300 uA, 1 mA and 5 mA at every
  corner (schematic only, because it reads device currents by name).
- `make frozen` runs psrr and stability at 100 uA with the tracking feeds
  frozen, beside the same runs with them live.
- `make vbx-held` runs stability at 5 mA, 0 and 100 pF, at every corner
  with the cascode bias vbx held at its 100 uA level (schematic), beside the
  same runs with the filter live. It is kept out of CI.
- `make logic` runs the controller's self-checking testbench and reset test
  in Icarus, `make cosim` builds the controller for ngspice's d_cosim
  (`build/logic/celer_ctrl_cosim.vvp`, which the wake-up bench loads), and
  `make logic-fault` shows the planted logic fault caught.
- `make flow` takes the controller through the kit's stock OpenROAD flow
  into `build/flow`, and `make flow-png` renders its layout.
- `make model-records` runs the model bench at 0, 100 uA, 1 mA and 5 mA and
  writes its tables to `build/model/tables` (Celer-Rail model document).
- `make plots` redraws the datasheet's curves in `doc/images/` from
  single-bench runs at tt and the model's records.
- `make crossings` runs each block's shortest bench at the crossing corners
  (slow and cold, fast and hot at 1.65 V, passives opposite the
  transistors). It is kept out of CI, and its results are recorded in the
  design notes.

`make gmid` alone rebuilds the gm/ID tables in `build/gmid/` from ngspice
sweeps of the kit; the copies in `tools/gmid/tables/` are generated by it and
are held equal to a fresh build by the sign-off.

The project needs the `signoff` command, which judges the benches against the
locked limits in `signoff/celer_rail.limits.toml`. Its last line is its
verdict, and only SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is at best SIGNOFF OPEN.

## 4. Run time

On the 8-core machine of the clean-clone run of Section 2, `.ci/run` on a
fresh clone with an empty HOME took 54 min 21 s in all (386 min of processor
time), over the budget of 25 minutes. The signoff run of celer_rail spent
50 min in its rows. By the run folders' times, most of the processor time
went to the regulation runs (158 min, 93 runs, 90 of them with mismatch),
the stability runs (62 min, 309 runs), the operating-point runs (42 min,
99 runs) and the psrr deck's 93 runs (23 min), all on the extracted core,
whose DC points each restart from gmin stepping (design notes, notes 1.13
and 1.27). An earlier clean-clone run, with 171 min of processor time and
fewer rows, took 24 min 11 s.

## 5. Layout of the repository

| Folder | Content |
|---|---|
| `circuits/` | the blocks, hand-written SPICE |
| `benches/` | one ngspice deck a bench, the model's block decks in `benches/model/`, and the run patches of `make frozen` and `make vbx-held` |
| `layout/` | the layout script of celer_core and its PNG renderer |
| `tools/gmid/` | gm/ID sweep, extraction and lookup, with the committed tables |
| `tools/measure/` | figures of the benches: loop gain by double injection, transients, bias start-up, operating-point check |
| `tools/crossings/` | the crossing corners and their driver |
| `tools/model/` | the Python model, its block runs and its command bench |
| `tools/logic/` | the controller's testbench driver and co-simulation check |
| `tools/plots/` | the datasheet's curves |
| `tools/typical.py` | the summary of `make typical`: rows missed and benches failed |
| `logic/` | celer_ctrl (SystemVerilog), its testbench and d_cosim wrapper |
| `flow/` | the controller's OpenROAD configuration, constraints and driver |
| `tests/` | unit tests; own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | datasheet, model document, design review findings, design notes and images |
