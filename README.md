# bedrail-apc

bedrail-apc is a burst-mode automatic power control macro for the upstream laser driver of a passive-optical-network transmitter, in SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). At the end of each burst it decides whether the monitor photodiode current was above or below a 540 uA reference, and a 6-bit up/down counter moves the modulation DAC one code, 18 uA a step. Code 30 balances the reference.

The decision is made on one integrating node. The monitor photodiode's own 10 pF integrates the difference between monitor and reference current through a data-gated CMOS switch S1. The compensation network, a DB-gated switch and a biased follower (the double-gate path) with its replica MOS diode, feeds the mirror from a held level during zeros, so that the switch node does not move when S1 turns off and the NMOS and PMOS injections of S1 cancel. A StrongARM latch compares the node with a reference sampled after each burst reset.

```
                 vdda
                  |
        photodiode (bench)        +------------- apc_bias: cascode, follower and clamp biases,
                  |               |               rest level, keeper, power-down
   mon = X -------+---- S1 ----+-- A --- apc_mirror (540 uA, cascoded) --- vssa
           |      |   (D, DB)  |
           |      |            +-- compensation switch (DB, D) -- Y -- follower (vcb)
           |      +-- reset (rst_int) ------------------------------- Y
           |      +-- sample (smp) -- R (2 pF MIM)
           |      +-- lower clamp (vcl), upper clamp (vcu)
           +-- apc_latch (X vs R, strobe) -- dec --> apc_ctrl (counter) --> code[5:0]
                                                                              |
   data --> apc_databuf --> D, DB --> S1, compensation switch, DAC pair       v
                                                  apc_dac (6 bits, 18 uA) --> iout (laser), ioutb
```

## Blocks

| Block | File | Contents |
|---|---|---|
| Comparator core | `circuits/apc_core.sp` | `apc_switch`, `apc_node` and `apc_mirror`, wired; the block to be drawn |
| Switch | `circuits/apc_switch.sp` | S1, the compensation switch and the compensation follower |
| Integrating node | `circuits/apc_node.sp` | Reset and sample switches, R's MIM capacitor, keeper, lower and upper clamps |
| Mirror | `circuits/apc_mirror.sp` | Cascode mirror of 5 um legs: input, output at A, follower bleed |
| Bias | `circuits/apc_bias.sp` | Cascode, follower, clamp and rest-level biases, keeper divider, power-down switches |
| Latch | `circuits/apc_latch.sp` | StrongARM latch with kickback dummies and an SR output latch |
| DAC | `circuits/apc_dac.sp` | 63 unit cells, code switches and the data pair |
| Data driver | `circuits/apc_databuf.sp` | D and DB with matched edges that cross high |
| Analog top | `circuits/apc_analog.sp` | The blocks above, wired |
| Counter | `rtl/apc_ctrl.sv` | Up/down counter with burst control (`doc/apc_ctrl.rst`) |

## Ports of `apc_analog`

| Pin | Direction | Description |
|---|---|---|
| `vdda`, `vssa` | supply | 1.62 to 1.98 V |
| `iref` | input | 540 uA reference, sunk; pulled to `vssa` in power-down |
| `mon` | analog | Monitor photodiode anode, the integrating node X |
| `data` | input | NRZ data, 500 Mb/s or 1 Gb/s, CMOS levels |
| `iout`, `ioutb` | output | DAC current to the laser and to its dummy load, at 0.9 V or above |
| `code5` to `code0` | input | DAC code from the counter |
| `strobe`, `rst_int`, `smp` | input | Latch strobe, node reset, reference sample, from the counter |
| `pwr_dn` | input | Power-down: every bias off |
| `dec` | output | Decision, 1 when the monitor current was above the reference |

## Results

The figures below come from the sign-off run of commit 88b1142 (`signoff run signoff/apc.toml`, in CI's clean clone). Every figure is from schematic simulation, with junction areas and estimated wire loads; no block is drawn yet. A row marked pending is on `signoff/pending` with its reason.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Decision-point error, 500 Mb/s and 1 Gb/s, zero density 0 to 0.75 | within 15 uA | -11.5 uA (range -11.5 to +0.4) | ff_hot, 1 Gb/s, zero density 0.75 | met |
| Decision-point mismatch, sigma of 30 samples | 13.3 uA (40 uA at 3 sigma) | 3.4 uA (2.6 uA at tt) | ss_cold | met |
| Decision-point mismatch goal, sigma | 8.3 uA (25 uA at 3 sigma) | 3.4 uA | ss_cold | met (stretch) |
| Whole loop at typical, 64-bit bursts, from code 26 | 1 LSB from code 30 | 1 LSB | all six cases | met |
| Whole loop at every corner against the model | 1 LSB | not measured | | pending: no model yet |
| Wake-up, release to mirror current within 2 % | 25 ns | 33.1 ns (24.8 ns at tt) | ss_cold | pending |
| Decision of the first burst after release | within 15 uA | -211 uA (-94 uA at tt) | ss_cold | pending |
| Active supply current, 1 Gb/s, zero density 0.5 | 1500 uA | 833 uA | tt | met |
| Power-down current, 1.98 V, 85 C | 5 uA | 0.64 uA (iref pin at 0.7 uV) | ff_hot | met |
| Model against transistors | within 5 uA | not measured | | pending: no model yet |
| Counter bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | met |
| Counter flow: violations, setup and hold slack with 5 % derate | 0, >= 0, >= 0 | 0, 0.081 ns, 0.137 ns | slow and fast | met |

The project's own rows, from the same run:

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| S1 overdrives at V_R (NMOS, PMOS) | > 0 | 186 mV, 114 mV | ss_cold | met |
| Mirror saturation margin, S1 closed and open | 100 mV | 121 mV | ss_cold | met |
| Hold error of A with S1 open | within 8 mV | 0.52 mV | ff_hot | met |
| Lower clamp current at rest | 0.12 uA | 1.47 uA | ss_cold | pending |
| Lower clamp current at V_R - 250 mV | 0.12 uA | 720 uA | ss_cold | pending |
| Upper clamp current at V_R + 250 mV | 0.12 uA | 0.58 uA | sf | pending |
| Mirror margin with the lower clamp carrying the reference | >= 0 | -2.1 mV | ff_hot | pending |
| Swing of X in the decision cases | 250 mV | 82 mV | ff_hot, 500 Mb/s, zero density 0 | met |
| Overload at code 63: vdda minus highest X | >= 0 | 6 mV | ss_cold | met |
| Overload at code 0: lowest X, mirror margin | >= 0 | 499 mV, -2.5 mV | ff_hot | mirror margin pending |
| Latch trip point, delay at 1 mV | within 1 mV, 2 ns | 0.27 mV, 0.77 ns | sf, ss_cold | met |
| Driver crossing above mid-supply, S1 against DAC pulse | >= 100 mV, within 5 ps | 298 mV, -3.1 ps | ss_cold | met |

At typical the rest level V_R is 963 mV (838 mV at ss_cold, 1061 mV at ff_hot), and the whole loop from code 26 reads 27, 28, 29, 30, 29, 30, 29, 30 at 1 Gb/s and zero density 0.5 (`loop64`, typical).

## The compensation network

S1 and the compensation switch form a pair on the switch node A. During ones S1 carries the mirror's current from X; during zeros and gaps the compensation switch, the mirror image of S1 driven by DB and D, carries it from Y, where a wide LVT follower holds the rest level. The follower's gate comes from a replica MOS diode at the same current density, and a bleed of one tenth of the reference keeps the follower conducting through ones. A therefore sits at one level whichever switch conducts, and one driver pair (D, DB) drives S1, the compensation switch and the DAC's data pair, so that S1 hands the mirror's current over at the same instant as the DAC steers the laser current. D and DB cross high, so that neither pair's common node dips.

`make compensation` runs the decision bench at typical, 1 Gb/s and zero density 0.5 on the design and on a copy with the compensation switch taken out (the patch `tests/variants/no_compensation.patch`; the follower stays, since the burst reset takes the rest level from it). Run on the schematic of commit 88b1142:

| Design | Decision-point error |
|---|---|
| With the compensation network | -2.47 uA |
| Without it | no decision point: X sits on the lower clamp, 387 to 405 mV below R at the strobe, in all four straddling runs from -548 uA to +6 uA, and the latch decides low in each |

Without the network, A falls in every zero, the mirror draws the charge back from X at each one, and X is pulled onto the lower clamp within the burst.

## Departures from the architecture

These are the points where the design differs from the document "APC macro architecture".

- The compensation path is the mirror image of S1 (a switch driven by DB on its NMOS and D on its PMOS, from Y to A), fed by a wide LVT follower whose body sits on its source in an isolated p-well. That document (section Voltage plan) leaves the path's form open; a MOS diode in series from vdda has no headroom at 1.62 V, slow and cold. The MOS diode of the technique is the follower's replica, which sets the follower's gate.
- An upper clamp, a PMOS whose gate is one replica Vsg below vdda, holds X under vdda at code 63. It goes beyond the specification's single clamp diode.
- The lower clamp's gate comes from a replica bias and its drain is on vdda. It still leaks more than the 0.12 uA of that document's section Voltage plan at the bottom of the working range (pending).
- The counter parks the node (`rst_int` and `smp` high) whenever no burst runs and releases it when `burst_en` rises; the first data bit follows 8 ns after the release edge. The document released the node a fixed time after each burst, which let it float through long gaps.
- One driver pair (D, DB) drives S1, the compensation switch and the DAC's data pair, so `apc_databuf` has no separate DAC outputs.

## Using it

You need the tools of this machine's image: ngspice 45 with XSPICE and its Icarus bridge, Icarus Verilog, Yosys, OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130 kit in `$PDK_ROOT`, Python 3.11 with pytest, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification at every corner; only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

Run the whole loop at typical, 1 Gb/s and zero density 0.5, printing the code after each burst:

    make loop

Run the tests and the whole sign-off (this is what CI runs):

    make test

`make loop CORNER=ss_cold RATE=5e8 ZD=0` picks another case. While you work on one bench, `signoff sim signoff/apc.toml BENCH --corner tt` runs it alone.

The benches are plain ngspice decks under `benches/`, sharing the laser and photodiode model, the switched reference source and the drivers in `benches/lib/`. The counter runs in the loop benches through XSPICE `d_cosim` and Icarus. Measurement code is the Python package `apc/` with its tests in `tests/`.
