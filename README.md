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

RESULTS_TABLE

## The compensation network

COMPENSATION_TEXT

## Using it

You need the tools of this machine's image: ngspice 45 with XSPICE and its Icarus bridge, Icarus Verilog, Yosys, OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130 kit in `$PDK_ROOT`, Python 3.11 with pytest, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification at every corner; only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

Run the whole loop at typical, 1 Gb/s and zero density 0.5, printing the code after each burst:

    make loop

Run the tests and the whole sign-off (this is what CI runs):

    make test

`make loop CORNER=ss_cold RATE=5e8 ZD=0` picks another case. While you work on one bench, `signoff sim signoff/apc.toml BENCH --corner tt` runs it alone.

The benches are plain ngspice decks under `benches/`, sharing the laser and photodiode model, the switched reference source and the drivers in `benches/lib/`. The counter runs in the loop benches through XSPICE `d_cosim` and Icarus. Measurement code is the Python package `apc/` with its tests in `tests/`.
