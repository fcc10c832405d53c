# Echtap

Echtap is a dB-linear variable-gain amplifier for 0.8 to 2.7 GHz with its own automatic gain
control loop, on IHP SG13G2. It sits between the RF front end and the RF-sampling converter of a
wideband direct-sampling receiver, gives more than 20 dB of continuous gain range, and levels
its output to a setpoint with a fast loop for acquisition and a slow one for tracking.

```
 inp/inn -> [attenuator] =t1..t5=> [gm_array + load] -> [buffer] -> outp/outn -> 100 ohm
                                        ^ tail1..tail5                |
 iref -> [expgen: references, PTAT core, interpolator, tail mirrors]  v
                ^ vctrl <- [integrator: Miller, fast/slow] <- [detector: signal and setpoint cells] <- vset
```

The input is an R-2R ladder in rppd that is also the 100 ohm termination. Five npn13G2
differential pairs take the ladder's taps, 6 dB apart, and share one resistive load. The
exponential tail-current generator hands the tail current from pair to pair as vctrl rises, so
gain in dB falls linearly with vctrl. Emitter followers drive the converter. A squaring detector
compares the output with the setpoint, and a Miller integrator turns the difference into vctrl.

## Results

Each row, with the figure at the typical corner and the worst over the corners, temperatures
and mismatch samples that were run. `make results` writes this table from the last `signoff
run`, and only `signoff run` decides what is signed off. Rows still open are listed with their
reasons in `signoff/pending`.

<!-- results: begin -->
Figures from `signoff run signoff/echtap.toml` in the clean-clone CI run of adea3f9, simulated from the schematic netlists.

| row | limit | unit | typical | worst | where | runs | status |
|---|---|---|---|---|---|---|---|
| gain_max | at least 12 | dB | 14.9 | 14.2 | slow_cold | 3 | met |
| gain_min | at most -8 | dB | -11 | -10.3 | fast_hot | 3 | met |
| gain_law | at most 1.5 | dB | 0.577 | 0.619 | slow_cold sample 12 | 90 | met |
| s11 | at most -10 | dB | -22.3 | -20.3 | fast_hot | 3 | met |
| noise_figure | at most 10 | dB | 7.11 | 7.58 | fast_hot | 3 | met |
| settle_time | at most 1 | us | 0.363 | 0.573 | slow_cold | 3 | met |
| settle_overshoot | at most 2 | dB | 0.0332 | 0.317 | fast_hot | 3 | met |
| speed_ratio | at least 8 and at most 12 |  |  |  |  | 0 | not measured |
| power | at most 16 | mW | 14.8 | 14.8 | tt | 1 | met |
| iip3 | at least -5 | dBm | 13.2 | 12.4 | slow_cold | 3 | met (stretch) |
| end_taps | at least 0 | mV | 185 | 152 | slow_cold temp=85 | 6 | met |
| vce | at most 1.5 | V | 1.38 | 1.41 | slow_cold vdd=1.89 | 6 | met |
| function_typical | at most 1 | dB | 0.206 | 0.206 | tt | 1 | met |
| function | at most 1 | dB | 0.206 | 0.216 | slow_cold | 3 | met |
| loop_stability | at most 20 | % | 0.0291 | 1.5 | fast_hot | 3 | met |
| integrator_stability | at least 45 | deg | 137 | 136 | fast_hot | 3 | met |
| startup | at most 2 | us | 0.096 | 0.379 | slow_cold | 3 | met |
| model_agreement | at most 0.5 | dB |  |  |  | 0 | not measured |
| gain_max_mismatch | at least 12 | dB | 14.4 | 13.7 | slow_cold sample 22 | 90 | met |
| gain_min_mismatch | at most -8 | dB | -10.5 | -9.91 | fast_hot sample 9 | 90 | met |
| gain_max_margin | at least 13.5 | dB | 14.4 | 13.7 | slow_cold sample 22 | 90 | met (stretch) |
| gain_min_margin | at most -9.5 | dB | -10.5 | -9.91 | fast_hot sample 9 | 90 | met (stretch) |
| function_slow | at most 1 | dB | 0.196 | 0.349 | slow_cold | 3 | met |
| level_mismatch | at least -1 and at most 1 | dB | -0.424 | -0.585 | slow_cold sample 3 | 30 | met |
| vce_settle | at most 1.5 | V | 1.22 | 1.24 | fast_hot | 3 | met |
| vce_power_up | at most 1.5 | V | 1.38 | 1.41 | slow_cold vdd=1.89 | 6 | met |
| vce_slow_ramp | at most 1.5 | V | 1.28 | 1.39 | slow_cold vdd=1.89 | 6 | met |
| vce_acquisition | at most 1.5 | V | 1.39 | 1.42 | fast_hot | 3 | met |
| level_loop | at least 45 | deg | 84.6 | 70.7 | fast_hot | 3 | met |
| handover_excursion | at most 1 | dB | 0.0201 | 0.646 | slow_cold | 3 | met |
| windup_recovery | at most 1 | us | 0.911 | 0.922 | slow_cold | 3 | met |
| release | at most 1 | us | 0.828 | 0.954 | slow_cold | 3 | met (stretch) |
| vce_windup | at most 1.5 | V | 1.15 | 1.17 | fast_hot | 3 | met |
| handover_levelled | at most 1 | dB | 0.187 | 0.314 | slow_cold | 3 | met |
| handover_released | at most 1 | dB | 0.179 | 0.179 | tt | 3 | met |
| speed_ratio_transistors | at least 8 and at most 12 |  | 9.08 | 9.08 | tt | 3 | met |
| supply_step | at most 0.5 | dB | 0.933 | 1.15 | slow_cold | 3 | missed |
| vcm_loop | at least 45 | deg | 71.3 | 71.3 | tt | 3 | met |
<!-- results: end -->

The rows vce_power_up and vce_slow_ramp are met for the two power-ups that the vce bench runs,
a supply ramped from 0 V in 0.1 us with 100 pF coupling capacitors and in 1 us with 1 nF, and
these are the conditions given for vdd under *Pins*. A faster ramp takes the gm pairs' Vce above
1.5 V while vcm charges the coupling capacitors. The charge grows with the capacitance and the
pull-up's current does not, so larger capacitors need a slower ramp.

## Blocks

| cell | what it does |
|---|---|
| attenuator | rppd R-2R ladder per side, 50 ohm series and 100 ohm shunts to vcm, with a separate 100 ohm termination at tap 5, so every tap is 6.02 dB below the last |
| gm_array | five npn13G2 pairs on one 256 ohm rppd load per side: Nx = 8 on taps 1 to 4, and Nx = 3 on tap 5, whose higher emitter resistance widens the last step; the tap 1 pair carries MIM caps that cancel the feed-through of its collector-base capacitance; vcm sits a PTAT drop of 0.46 V below vdd, held by a loop (a current-mirror OTA driving a 100:1 PMOS source against a replica-biased PMOS follower), with a pull-up that charges the driver's coupling capacitors only while the supply ramps or vcm lags |
| expgen | iref mirrors, a delta-VBE PTAT core of 8 against 64 unit devices with start-up, a five-node rppd chain fed by equal PMOS sources and sunk at its ends through a linear split steered by vctrl, PTAT end currents from PMOS mirrors, a chain level loop, the emitter-coupled interpolator (four unit devices a tap) with collector cascodes, and 1:2 then 1:25 mirrors to the tails (2.5 mA PTAT in all), whose PMOS outputs are cascoded so a supply edge does not reach the NMOS mirror gates, each mirror kept alive by about 14 nA PTAT while its tap is off; a 20 uA constant reference line, and 150 uA constant for the followers |
| buffer | npn13G2 emitter followers with 2.4 mA NMOS sinks, 16:1 from the constant reference |
| detector | two matched squaring cells (signal, coupled through MIM capacitors, and setpoint, from a divided vset) of 16 outer and 32 middle unit devices each, rsil loads whose temperature coefficient holds the gain per dB up at 85 C; 2 Mohm pull-ups on the follower sources raise the cell bases before the tails start at power-up, and each cell's middle base takes the same common-mode step as its outer bases, so a supply step hardly moves the reading |
| integrator | undegenerated npn13G2 pair, 24 units a side, tail 20 uA fast and 2 uA slow switched at the mirror gate; an NMOS gain device from vss against an 80 uA PTAT PMOS source, strong enough to pull vctrl from a 10 kohm driver at -40 C, with the 10 pF Miller capacitor and its 27 um rppd zero resistor from vctrl to the NMOS gate, so vctrl is referred to the ground the expgen reads it against; windup clamps at the bottom and top of vctrl, the top clamp's tail mirrored from the reference diode so it starts only after its reference; agc_en low steers the output stage's drains off vctrl, moves the tail to a dummy pair and parks the gate on a replica, so the hand-over is bumpless |

The *Design review* in doc/ lists the findings on the plan and the tests that cover them, and
each design failure met on the way has a short note of its own under doc/.

## Drawn core

The attenuator is drawn by `layout/core.tcl` (`make layout`), with both ladder halves mirrored
about the vcm rail and dummies at the row ends. It passes DRC and LVS in `signoff run
signoff/echtap_core.toml`, whose row core_s11 judges the extracted ladder into the pairs' bases.
The gm array's pairs, loads and neutralizing capacitors are drawn too, but its vcm stage is not
yet, so the whole chain still simulates both cells from their schematics. The notes are in
`layout/README.md`.

![Drawn attenuator](doc/layout/attenuator.png)

## Pins

| pin | use |
|---|---|
| inp, inn | RF input, 100 ohm differential, AC-coupled by the driver through up to 100 pF a side, or up to 1 nF with the slower supply ramp given for vdd |
| outp, outn | RF output into 100 ohm differential with 0.5 pF per side |
| iref | 20 uA reference current sunk by the IP |
| vset | setpoint: the output rms differential voltage equals vset (100 mV gives -10 dBm) |
| vctrl | gain control, 0.2 V for maximum and 1.2 V for minimum gain; driven by the loop when agc_en is high |
| agc_en, fast | 1.8 V CMOS: loop closed or manual gain, fast or slow loop |
| vdd, vss | 1.71 to 1.89 V supply and ground, with vdd ramped from 0 V in 0.1 us or slower for input coupling capacitors up to 100 pF, or in 1 us or slower for up to 1 nF |

## Running it

Two commands do everything on a fresh machine of this kind, including the Python venv:

| command | what it does |
|---|---|
| `make sim` | netlists the leaf cells and runs the main job: the whole chain levelling a -12 dBm tone at 1.9 GHz to the -10 dBm setpoint, at the typical corner, printing its figures |
| `make test` | runs the measurement scripts' tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

The project needs these tools, which come with the machine: ngspice, xschem, Magic, KLayout, the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3.11, and `signoff`, the project's sign-off command. `signoff run`
simulates every bench at every corner and judges each row of the specification; its last line
is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, with its reason.

On 8 cores `make test` took 44 minutes and 308 CPU-minutes in the clean-clone CI run of adea3f9.
That is over the budget of about 150 CPU-minutes, and is listed in `signoff/pending`.

Longer runs are make targets whose results are recorded in `doc/`:

| command | what it runs |
|---|---|
| `make level-mismatch` | the whole-chain level bench over 30 mismatch samples at each corner, where CI runs 10 (recorded in *Level over mismatch, 30 samples a corner*) |
| `make blocks` | the block benches of every leaf cell at the three sign-off corners |
| `make crossings` | each block's shortest bench at ss, 85 C and 1.71 V, at ff, -40 C and 1.71 V, and with the passives at both extremes |
| `make iip3` | the stretch two-tone bench on its own |
| `make compression` | the stretch output compression bench at the three corners (recorded in *Output compression at maximum gain*) |
| `make layout` | the drawn core: Magic writes the GDS of the attenuator and the gm array's drawn part under build/layout/ |

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | the six leaf cells |
| `spice/echtap.spice` | the top level, which only instantiates the leaves |
| `benches/` | one ngspice deck for each row, block benches under `blocks/`, and `blocks.toml`, the design configuration that runs them |
| `echtap/` | measurement scripts that turn a deck's waveforms into figures |
| `layout/` | the Magic script of the drawn core and its notes |
| `signoff/` | the sign-off configurations (the whole chain, and the drawn core of kind analog), the locked limits and the pending list |
| `doc/` | the design review and notes on design failures |
| `tests/` | tests of the measurement scripts, and planted faults |
