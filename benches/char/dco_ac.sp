Thiloq characterisation: DCO bank capacitance from the tank admittance at 2 GHz

.include @HEADER@
.include @NETLIST@
@KIT_CELLS@
.param vcore=@VCORE@ ipush=@IPUSH@

@FIXTURE@

* admittance probe
i_probe tank_n tank_p dc 0 ac 1

.control
set num_threads=1
let omega = 2*pi*2e9
ac lin 1 2e9 2e9
let c_run = imag(1/(v(tank_p) - v(tank_n)))/omega
echo c_out = $&c_run
destroy all
@BIT_STEPS@
echo characterisation done
.endc
.end
