Thiloq characterisation: DCO transient at fixed codes or with a tracking staircase

.include @HEADER@
.include @NETLIST@
@KIT_CELLS@
.param vcore=@VCORE@ ipush=@IPUSH@ cm=@COMMON_MODE@

@FIXTURE@

* Start from the tank's common mode in oscillation with a differential kick. Starting at the
* quiescent common mode instead kicks the AC-coupled gates and plates, which then take
* tens of ns to settle and drag the frequency.
.ic v(tank_p)={cm} v(tank_n)={cm}
i_start tank_n tank_p pulse(0 20m 20p 10p 10p 120p 1)
@KICKS@

.control
set num_threads=1
tran 8p @STOP@ 0 8p
set wr_singlescale
set wr_vecnames
wrdata @OUTPUT@ v(tank_p) v(tank_n) i(vcore) i(vsense_ib) @PROBES@
echo characterisation done
.endc
.end
