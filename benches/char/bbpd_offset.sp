Thiloq characterisation: detector decision threshold by bisection on the div edge

.include @HEADER@
.include @NETLIST@
@KIT_CELLS@

vsupply vdd 0 {vdd}

* One reference edge through the refbuf cell, high for as long as in the loop. Near the
* threshold the latch takes nanoseconds to settle, and a shorter high phase moved the
* threshold by up to 2.6 ps at tt.
vref ref_source 0 pwl(0 0 0.3n 0 0.35n {vdd} {0.35n+@HIGH_TIME@} {vdd} {0.4n+@HIGH_TIME@} 0)
x_ref_source ref_source ref_in 0 rppd w=2u l=0.6u
xrefbuf vdd 0 ref_in clk_ref clk_ref_b refbuf

* div edge through the divider's output stage (estimated), moved by alter in each run
vdiv div_source 0 pwl(0 0 0.3n 0 0.35n {vdd})
x_div_source div_source div_drive 0 rppd w=2u l=0.6u
x_div_first div_mid div_drive vdd 0 sg13g2_inv_1
x_div_second div div_mid vdd 0 sg13g2_inv_2
x_div_wire div 0 cparasitic c=10f

xdut vdd 0 clk_ref clk_ref_b div early bbpd

* A dummy source whose corners force time points around the decision, where the
* threshold needs steps far finer than the run's maximum step.
@GRID@

* ctrl input bridge and wire, estimated
x_early_load early 0 cparasitic c=5f

.options reltol=@RELTOL@

.control
set num_threads=1
* The first @FIRST_MIDDLE@ runs try the bracket's ends, the rest halve it. Every run starts from
* the operating point, so no decision leans on the one before. Altering the source needs no
* reset, which keeps the run's mismatch draw.
set low = "@LOW@"
set high = "@HIGH@"
set step = 0
repeat @COUNT@
  if $step < @FIRST_MIDDLE@
    if $step = 0
      set skew_now = "$low"
    else
      set skew_now = "$high"
    end
  else
    let middle = ($low + $high)/2
    set skew_now = "$&middle"
  end
  let edge_start = 0.3e-9 + $skew_now
  let edge_stop = edge_start + 50e-12
  alter @vdiv[pwl] = [ 0 0 $&edge_start 0 $&edge_stop @VDD@ ]
  tran 1p @STOP@ 0 @MAX_STEP@
  let half = v(vdd)[0]/2
  meas tran t_ref when v(clk_ref)=$&half rise=1
  meas tran t_div when v(div)=$&half rise=1
  meas tran early_now find v(early) at=@READ@
  let pin_skew = t_div - t_ref
  let decision = early_now gt half
  echo pin_skew = $&pin_skew
  echo early = $&decision
  if $step = 0
    let source_to_pin = pin_skew - $skew_now
    echo source_to_pin = $&source_to_pin
  end
  if $step >= @FIRST_MIDDLE@
    if decision
      set low = "$skew_now"
    else
      set high = "$skew_now"
    end
  end
  let next = $step + 1
  set step = "$&next"
end
echo characterisation done
.endc
.end
