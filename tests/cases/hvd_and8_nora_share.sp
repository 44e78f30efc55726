hvd_and8_nora at tt from its schematic: a few pairs and one evaluating vector of the share bench
* Runs in a folder holding the kit's .spiceinit, hvd_and8_nora.cdl and share.sp:
*   PDK=ihp-sg13g2 ngspice -b hvd_and8_nora_share.sp
* hvd_and8_nora.cdl is cells/hvd_and8_nora.cdl with an X before each device; share.sp is a share deck
* of heavyoxide/benches.py without its title line and its .end, whose VDD, EVAL and waves take vdd.

* CORNER
.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd=3.3

.include hvd_and8_nora.cdl

* ONE THREAD
.control
set num_threads=1
.endc

.include share.sp
.end
