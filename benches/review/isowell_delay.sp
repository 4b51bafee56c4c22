* DLS stage rise delay with and without the isolated PWell junctions
.option gmin=1e-18
.option acct

* run.inc also carries the drawn well sizes, measured from build/gds/ls_dls_inv_1.gds
.include run.inc
.include ls_dls_inv_1.spi

* STIMULUS
.param load=5f edge=100p delay=1n points=2000
Vhigh vddh 0 'vddh'
Vinput a 0 pwl(0 'vddl' 'delay' 'vddl' 'delay+edge' 0)

* STAGE
X1 a y vddh 0 ls_dls_inv_1
Cload y 0 'load'

* The cell has no VA port, so the well model reaches the header's source and body through
* the flattened node name x1.va.
.if (isowell == 1)
Xwell x1.va vddh 0 isolbox l='well_length' w='well_width'
+ aw='island_area' pw='island_perimeter' ab='buried_area' pb='buried_perimeter'
.endif

* Without a hint the operating point can land on a false solution with VA near -2 V and the
* well edge diode in breakdown, so VA is started near its settled level.
.nodeset v(x1.va)=1.5

* The step is capped at tstop/points, so a run takes at least that many points.
.tran 1n 'tstop' 0 'tstop/points'

* MEASURES
.meas tran va_start find v(x1.va) at='delay'
.meas tran y_1us find v(y) at='delay+1u'
.meas tran t50 trig v(a) val='vddl/2' fall=1 targ v(y) val='vddh/2' rise=1
.if (measure_t90 == 1)
.meas tran t90 trig v(a) val='vddl/2' fall=1 targ v(y) val='0.9*vddh' rise=1
.endif
.meas tran y_end find v(y) at='tstop'

* RUN LIMITS
* A failed operating point ends the run, and so does a transient at 20000 points, ten times what
* the step cap asks for. ngspice has no other step limit, and a broken netlist can crawl at tiny
* steps without end. A stopped run ends short of tstop, so y_end fails with an error line. Batch
* mode runs the .tran after this block, so the block holds no run command.
.control
optran 1 1 1 0 0 0
stop after 20000
.endc

.end
