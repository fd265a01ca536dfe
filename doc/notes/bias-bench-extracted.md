# Bias bench on the extracted array

The bias bench read Vds and Vdsat of unit sources and cascodes inside dac_array through device probes such as `@m.xarray.xms_r02_c26.msky130_fd_pr__nfet_01v8[vdsat]`. Once signoff/dac.toml gave dac_array its layout, the benches simulated the extracted netlist, in which Magic and signoff renumber the devices. The first `make crossings` run after that failed every bias run with "no such device or model name m.xarray.xms_r02_c26...", so the saturation rows were not measured. The same would have happened at the locked corners in CI.

We now give each checked bus (S1, S32, S33, S63, B3, B2, B1, B0) a replica element in the bench, sized as in dac_array, with its gates on VBN and VCAS and its drain held at the bus voltage by a unity-gain source. Without mismatch every element of a bus has that operating point, and the replica draws no current from the bus. The switch probes are unchanged, since dac_switch stays a schematic. At tt the replicas give exactly the figures that the probes gave on the schematic: 199 mV for the source, 321 mV for the cascode and 322 mV for the switch (`signoff sim signoff/dac.toml bias --corner tt`, with and without `--schematic`).
