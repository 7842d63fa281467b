Thiloq characterisation: DCO noise at one bias point of the cycle

.include @HEADER@
.include @NETLIST@
@KIT_CELLS@
.param vcore=@VCORE@ ipush=@IPUSH@

@FIXTURE@

* bias point held by sources, their currents read through zero-volt senses
@HOLDS@

* KLU gives wrong .noise results, so the sparse solver is asked for explicitly
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@SWEEPS@
echo characterisation done
.endc
.end
