AND2 at the corner limits and on driven upper inputs
* ------------------------------------------------------------------
*  limits.sp  AND2 at the corner limits, driven inputs
* ------------------------------------------------------------------
* The driven copies take A and A_N from the outputs of a driver AND2,
* one copy for each driver vector and each level of B. Gates draw no
* DC current, so a driver's levels are the same whatever it drives.
* In every copy the lower device that B selects and the upper device
* that A selects (M3 at B = 0) must carry at least half of the tail.

.include corner.sp
.include sizes.sp
.include cells.sp

VDD  VDD  0 {vh}
VSS  VSS  0 0
XBIAS VBN VSS bias
VHI  HI   0 {vh}
VLO  LO   0 {vl}

.csparam swing = {sw}

* ---- AND2 on ideal inputs, one copy per vector ----------------------
Xideal_00 LO HI LO HI Y_ideal_00 Y_ideal_00_N VBN VDD VSS and2
Xideal_01 LO HI HI LO Y_ideal_01 Y_ideal_01_N VBN VDD VSS and2
Xideal_10 HI LO LO HI Y_ideal_10 Y_ideal_10_N VBN VDD VSS and2
Xideal_11 HI LO HI LO Y_ideal_11 Y_ideal_11_N VBN VDD VSS and2

* ---- drivers, one per vector ----------------------------------------
Xdriver_00 LO HI LO HI Y_driver_00 Y_driver_00_N VBN VDD VSS and2
Xdriver_01 LO HI HI LO Y_driver_01 Y_driver_01_N VBN VDD VSS and2
Xdriver_10 HI LO LO HI Y_driver_10 Y_driver_10_N VBN VDD VSS and2
Xdriver_11 HI LO HI LO Y_driver_11 Y_driver_11_N VBN VDD VSS and2

* ---- AND2 with A from a driver, B ideal -------------------------------
Xdriven_00_0 Y_driver_00 Y_driver_00_N LO HI Y_driven_00_0 Y_driven_00_0_N VBN VDD VSS and2
Xdriven_00_1 Y_driver_00 Y_driver_00_N HI LO Y_driven_00_1 Y_driven_00_1_N VBN VDD VSS and2
Xdriven_01_0 Y_driver_01 Y_driver_01_N LO HI Y_driven_01_0 Y_driven_01_0_N VBN VDD VSS and2
Xdriven_01_1 Y_driver_01 Y_driver_01_N HI LO Y_driven_01_1 Y_driven_01_1_N VBN VDD VSS and2
Xdriven_10_0 Y_driver_10 Y_driver_10_N LO HI Y_driven_10_0 Y_driven_10_0_N VBN VDD VSS and2
Xdriven_10_1 Y_driver_10 Y_driver_10_N HI LO Y_driven_10_1 Y_driven_10_1_N VBN VDD VSS and2
Xdriven_11_0 Y_driver_11 Y_driver_11_N LO HI Y_driven_11_0 Y_driven_11_0_N VBN VDD VSS and2
Xdriven_11_1 Y_driver_11 Y_driver_11_N HI LO Y_driven_11_1 Y_driven_11_1_N VBN VDD VSS and2

* ---- figures --------------------------------------------------------
* Margins and drops in mV, shares in percent. The driver figures give
* its high output below VDD, Y for vector 11 and Y_N otherwise.
.control
set numdgt=10
define least4(x1, x2, x3, x4) min(min(x1, x2), min(x3, x4))
define most4(x1, x2, x3, x4) max(max(x1, x2), max(x3, x4))
define carries(current, tail) current ge tail / 2
define switched(high, low, swing) low - high ge swing / 2
foreach celsius -40 27 120
  option temp=$celsius
  op
  * figure names write -40 C as m40
  set at = $celsius
  if $celsius lt 0
    let magnitude = abs($celsius)
    set at = m$&magnitude
  end

  * drivers
  foreach vector 00 01 10 11
    let y = v(vdd) - v(y_driver_$vector)
    let y_n = v(vdd) - v(y_driver_{$vector}_n)
    let driver_{$vector}_$at = y_n * 1e3
    let switch = switched(y_n, y, swing)
    if $vector eq 11
      let driver_{$vector}_$at = y * 1e3
      let switch = switched(y, y_n, swing)
    end
    if switch eq 0
      echo "error: driver $vector at $celsius C has not switched"
    end
    print driver_{$vector}_$at
  end

  * copies with B = 0, with B = 1 and A = 0, with A = B = 1
  foreach group 0 1 2
    if $group eq 0
      set copies = ( ideal_00 ideal_10 driven_00_0 driven_01_0 driven_10_0 driven_11_0 )
      set lower = xmbn
      set off = xmb
      set upper = xm3
    end
    if $group eq 1
      set copies = ( ideal_01 driven_00_1 driven_01_1 driven_10_1 )
      set lower = xmb
      set off = xmbn
      set upper = xman
    end
    if $group eq 2
      set copies = ( ideal_11 driven_11_1 )
      set lower = xmb
      set off = xmbn
      set upper = xma
    end
    foreach copy $copies
      let tail = @n.x{$copy}.xmt.nsg13_lv_nmos[ids]
      let on = carries(@n.x{$copy}.{$lower}.nsg13_lv_nmos[ids], tail) * carries(@n.x{$copy}.{$upper}.nsg13_lv_nmos[ids], tail)
      if on eq 0
        echo "error: $copy at $celsius C: a selected device carries less than half of the tail"
      end
      let share_$copy = abs(@n.x{$copy}.{$off}.nsg13_lv_nmos[ids]) / tail
      let drop_$copy = @n.x{$copy}.{$lower}.nsg13_lv_nmos[vds]
      let margin_$copy = @n.x{$copy}.{$upper}.nsg13_lv_nmos[vds] - @n.x{$copy}.{$upper}.nsg13_lv_nmos[vdss]
    end
  end

  * least margins, greatest share and drop
  let ideal_upper_$at = min(margin_ideal_01, margin_ideal_11) * 1e3
  let ideal_m3_$at = min(margin_ideal_00, margin_ideal_10) * 1e3
  let ideal_share_$at = most4(share_ideal_00, share_ideal_01, share_ideal_10, share_ideal_11) * 100
  let ideal_drop_$at = most4(drop_ideal_00, drop_ideal_01, drop_ideal_10, drop_ideal_11) * 1e3
  let driven_share_$at = max(most4(share_driven_00_0, share_driven_01_0, share_driven_10_0, share_driven_11_0), most4(share_driven_00_1, share_driven_01_1, share_driven_10_1, share_driven_11_1)) * 100
  foreach figure ideal_upper ideal_m3 ideal_share ideal_drop driven_share
    print {$figure}_$at
  end
end
quit
.endc
.end
