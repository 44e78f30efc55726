# heavyoxide-adder

A self-timed dual-rail dynamic adder for the 3.3 V domain of IHP SG13G2, drawn only with the thick-oxide devices sg13_hv_nmos and sg13_hv_pmos. It is a library of row cells on the site hvSite, 8-bit tiles and a 32-bit macro built from them by abutment, with CDL, Verilog, LEF and Liberty views. It serves designs that need arithmetic at 3.3 V without level shifting into the 1.2 V core.

The cells are generated with klayout.db from one rule table, which reads every rule value from the kit's own DRC rule file. The notes under doc/ describe the slice template (Slice template), the cells (Cells), the Liberty and how it is measured (Characterisation), the rules for the tiles and macros (Tiles and macro), the OpenROAD platform and the routed block (Routed block), the keeper and charge-sharing benches (Keeper and charge-sharing benches), the review of the plan (Design review), the latest sign-off (Results) and the static cells beside the kit's own (Our cells beside the kit's).

## Use

On a fresh machine with the kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, and Magic, Netgen, KLayout, ngspice, OpenROAD, Yosys and `signoff` on the path:

    make            # installs what it uses, builds every cell from source into build/, characterises it, routes hv_demo and ends with signoff run signoff/hvlib.toml
    make test       # installs what it uses and runs the project's own tests
    make install    # what both run first: the packages of requirements.txt, and Icarus Verilog and patch from apt where missing
    make diffusion  # every diffusion island of the built cells holds a gate or a contact, every contact column is whole
    make flow       # the routed block alone (after the cells and Liberty): build/flow/hv_demo/
    make compare    # the static cells beside the kit's nearest cells, from the tt Liberty and the LEF: build/doc/kit_comparison.md
    make update     # copies the built LEF, Liberty, Verilog models, bench decks and kit comparison over the committed ones
    python3 -m heavyoxide.cost   # after make: CPU seconds of the characteriser, the bench runs and signoff's checks
    python3 -m heavyoxide.benches classes --workers 6   # outside CI, after make lib: the class check of hvd_and8_nora at ss

CI (.ci/run) installs make where it is missing, runs `make test` and `make`, then the cost table, and prints signoff/pending. apt-get runs as root, or through sudo for another user.

## Sign-off

The library is signed off by the command `signoff`, which this project needs but does not provide. Its configuration is signoff/hvlib.toml, whose locked specification part is signoff/hvlib.limits.toml. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. What is not met or not built yet is listed with its reason in signoff/pending, which CI prints at the end of every run.

## Layout of the repository

| folder | contents |
|---|---|
| heavyoxide/ | rule table, slice template, drawing library, LEF, Liberty and specify writers, one generator per cell, the characteriser (characterize/), the tap check of a placed block (taps.py), the check of diffusion islands and contact columns of the built cells (diffusion.py), the runner of a flow design's bench (demo.py), the comparison of the static cells with the kit's (kit_comparison.py), the writer, runner and reader of the keeper and share deck pieces and the class check of hvd_and8_nora's share pairs (benches.py) and the cost table of a run (cost.py) |
| cells/ | hand-written CDL and Verilog model of each cell, the model's specify block written by heavyoxide/verilog.py |
| lef/ | LEF of each cell and of hvSite, written by heavyoxide/lef.py |
| lib/ | Liberty at tt, ss and ff, written by the characteriser |
| flow/ | the OpenROAD-flow-scripts platform for hvSite (platform/), the routed block hv_demo with its bench (designs/) and run.sh, which runs the flow in a folder outside the repository |
| benches/ | keeper and charge-sharing deck pieces of the dynamic cells, written by heavyoxide/benches.py and run through its `run` command by signoff, and the drawn share pairs of hvd_and8_nora that the class check adds to the share list |
| signoff/ | signoff configuration, locked limits and the list of open items |
| tests/ | unit tests, test inputs written here (cases/), files taken from elsewhere (fixtures/) and planted faults (faults/) |
| study/ | ngspice decks of the sizing studies, on the schematics and on the extracted cells, the runs of hvd_and8_nora kept out of CI (the full share pair list, the series node without its predischarge), and the cost studies of CI (the tile and macro stand-ins, the replay of the constraint searches, charge sharing against the operands' set-up, ngspice's analysis timer against the CPU of its process, the CI projection of the whole library) |
| doc/ | template, cells, characterisation, benches, tiles, routed block, results, design review and the comparison with the kit's cells (kit_comparison.md, written by make compare) |
