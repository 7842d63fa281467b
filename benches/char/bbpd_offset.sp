Thiloq characterisation: detector decision threshold by bisection on the div edge

.include @HEADER@
.include @NETLIST@
@KIT_CELLS@

vsupply vdd 0 {vdd}
vdiv_supply vdd_div 0 {vdd}

* One reference edge as in the loop: 200 ps edges through the loop's source resistor and
* the refbuf cell, high for the loop's 7.8 ns
vref ref_source 0 pwl(0 0 0.3n 0 0.5n {vdd} 8.3n {vdd} 8.5n 0)
x_ref_source ref_source ref_in 0 rppd w=4u l=0.8u
xrefbuf vdd 0 ref_in clk_ref clk_ref_b refbuf

* div edge through div32's output cell on its own supply, moved by alter in each run
* The source edge starts 30 ps after the reference's. A zero source skew then put div 18 ps
* late at the pins at ss, well inside the 40 ps bracket.
vdiv div_source 0 pwl(0 0 0.33n 0 0.38n {vdd})
x_div_source div_source div_drive 0 rppd w=2u l=0.6u
x_flop_first flop_mid div_drive vdd_div 0 sg13g2_inv_1
x_flop_second q4 flop_mid vdd_div 0 sg13g2_inv_1
x_div_cell div q4 vdd_div 0 sg13g2_buf_2

xdut vdd 0 clk_ref clk_ref_b div early bbpd

* top-level wires on div, clk_ref, clk_ref_b and early
xwires 0 0 0 div 0 clk_ref clk_ref_b early 0 wires

* the loop's options and step
.options xtrtol=7 rshunt=1e12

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
  let edge_start = 0.33e-9 + $skew_now
  let edge_stop = edge_start + 50e-12
  alter @vdiv[pwl] = [ 0 0 $&edge_start 0 $&edge_stop @VDD@ ]
  tran @MAX_STEP@ @STOP@ 0 @MAX_STEP@
  let half = v(vdd)[0]/2
  meas tran t_ref when v(clk_ref)=$&half rise=1
  meas tran t_div when v(div)=$&half rise=1
  meas tran early_now find v(early) at=@READ@
  let pin_skew = t_div - t_ref
  let decision = early_now gt half
  echo source_skew = $skew_now
  echo pin_skew = $&pin_skew
  echo early = $&decision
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
