# lomfiberfrontend

lomfiberfrontend is the optical receiver front end of an automotive network
transceiver on SKY130. It takes the current of a PIN photodiode (0.3 A/W,
4 pF) from 50 m of plastic optical fibre at 250 Mb/s NRZ and delivers
limited differential data to the chip's logic (50 fF on each output). It
runs from 1.62 to 1.98 V between -40 and 85 C, with a static pin that
selects a high transimpedance range for weak links and a low one for bright
links.

The signal path is a pseudo-differential shunt-feedback TIA whose two gain
stages are modified Cherry-Hooper amplifiers with negative-impedance
compensation, a replica half for the reference side, and a three-cell CML
limiting post-amplifier. An integrating offset loop supplies the average
photocurrent and centres the slicer. The photodiode's anode returns through
a light detector, and a SystemVerilog sequencer on the chip's 25 MHz clock
puts the receiver to sleep in the dark and wakes it on light.

```
                  vdd: Ms, Mr <---- C_int <---- OTA <---- RC sense -------------+
                        |   |                                                   |
  photodiode cathode    v   v           tia                      postamp        |
  --> in ---------------+---|--[RF]--+  +----------------------+  +-----------+  |
                            |        +--| signal half          |  |           |  |
                            |           |  stage 1 -> stage 2  |=>| 3 cells   |==+==> outp, outn
  in_rep -------------------+--[RF]--+--| replica half (4.2 pF)|  |           |
                                        +----------------------+  +-----------+

  photodiode anode --> pd_bias --> nmos diode (MIM bypass) --> 1:1 copy --> res_high_po --> comparator
                                                                                              |
  bias (beta multiplier) feeds every block             rx_en <-- sequencer <-- light_raw -----+
                                                                    |--> light
```

## Results

The figures below are schematic simulations of the first whole receiver
(`signoff sim signoff/lomfiberfrontend.toml BENCH --corner CORNER`), worst of
the rows' conditions where a bench runs several. No layout has been drawn,
so no figure is extracted yet. `signoff/pending` lists what is still open.

RESULTS_TABLE

## Use

The main job runs the link bench at typical: the whole receiver with the
sequencer wakes on light and receives one PRBS7 period.

    make sim

The tests run the measurement scripts' own tests and then the whole
sign-off, `signoff run signoff/lomfiberfrontend.toml`, on every corner.

    make test

Both commands build what they need from source first and install any
missing Debian package.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`. |
| ngspice 45 | Simulation, with XSPICE d_cosim running Icarus for the sequencer |
| Icarus Verilog | Compiles `rtl/sequencer.sv` for d_cosim |
| Tcl 8.6 (tclsh, tcltest) | Stimulus generator, eye and link measurements, tests |
| SKY130 PDK | Device models under `$PDK_ROOT/sky130A` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, and the top level |
| `rtl/` | The sequencer |
| `bench/` | ngspice testbenches, the photodiode model and the generated PRBS7 stimuli |
| `scripts/` | Stimulus generator and measurements (Tcl) |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `tests/` | Measurement tests, their input cases, and planted faults |
| `doc/` | Design review and design notes |
