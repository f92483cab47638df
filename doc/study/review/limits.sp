AND2 at the corner limits and on driven upper inputs
* ------------------------------------------------------------------
*  limits.sp  AND2 at the corner limits, driven inputs
* ------------------------------------------------------------------
* The driven copies take A and A_N from the outputs of a driver AND2,
* one copy for each driver vector and each level of B. Gates draw no
* DC current, so a driver's levels are the same whatever it drives.

.include corner.sp
.include sizes.sp
.include cells.sp

VDD  VDD  0 {vh}
VSS  VSS  0 0
XBIAS VBN VSS bias
VHI  HI   0 {vh}
VLO  LO   0 {vl}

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

.control
foreach celsius -40 27 120
  option temp=$celsius
  op

  * driver outputs below VDD
  foreach vector 00 01 10 11
    unlet high low
    let high = v(vdd) - v(y_driver_{$vector})
    let low = v(vdd) - v(y_driver_{$vector}_n)
    echo "result driver_{$vector}_y_$celsius $&high"
    echo "result driver_{$vector}_yn_$celsius $&low"
  end

  * every device of every copy
  foreach copy ideal_00 ideal_01 ideal_10 ideal_11 driven_00_0 driven_00_1 driven_01_0 driven_01_1 driven_10_0 driven_10_1 driven_11_0 driven_11_1
    foreach device xmt xmb xmbn xma xman xm3
      unlet current drain margin
      let current = @n.x{$copy}.{$device}.nsg13_lv_nmos[ids]
      let drain = @n.x{$copy}.{$device}.nsg13_lv_nmos[vds]
      let margin = @n.x{$copy}.{$device}.nsg13_lv_nmos[vds] - @n.x{$copy}.{$device}.nsg13_lv_nmos[vdss]
      echo "result {$copy}_{$device}_ids_$celsius $&current"
      echo "result {$copy}_{$device}_vds_$celsius $&drain"
      echo "result {$copy}_{$device}_margin_$celsius $&margin"
    end
  end
end
quit
.endc
.end
