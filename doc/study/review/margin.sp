DC margins of the buffer and the AND2
* ------------------------------------------------------------------
*  margin.sp  DC margins of the buffer and the AND2
* ------------------------------------------------------------------
* The 400 mV copies lengthen the load to 2 kohm and swing their
* inputs 400 mV. With B = 1 the upper device that A selects carries the
* tail, with B = 0 M3, and the M3 of a B = 1 copy is idle. A selected
* device that carries less than half of the tail is an error.

.include corner.sp
.include sizes.sp
.include cells.sp

VDD  VDD  0 {vh}
VSS  VSS  0 0
XBIAS VBN VSS bias
XOWN  VBN1 VSS bias wref={wr1} nref={ngr1}
VHI  HI   0 {vh}
VLO  LO   0 {vl}
VLO4 LO40 0 {vl40}

.csparam iss = {iss}

* ---- buffers, A = 1 -------------------------------------------------
Xbuffer       HI LO   YB  YB_N  VBN VDD VSS buf2
Xbuffer_wide  HI LO40 YW  YW_N  VBN VDD VSS buf2 rload={rl40}
Xbuffer_ideal HI LO   YI  YI_N  VDD VSS buf2_ideal

* ---- AND2, one copy per vector ----------------------------------------
* and2 at the swing
Xnominal_00 LO   HI   LO   HI   Y_nominal_00 Y_nominal_00_N VBN VDD VSS and2
Xnominal_01 LO   HI   HI   LO   Y_nominal_01 Y_nominal_01_N VBN VDD VSS and2
Xnominal_10 HI   LO   LO   HI   Y_nominal_10 Y_nominal_10_N VBN VDD VSS and2
Xnominal_11 HI   LO   HI   LO   Y_nominal_11 Y_nominal_11_N VBN VDD VSS and2

* and2 at 400 mV with its load lengthened
Xwide_00    LO40 HI   LO40 HI   Y_wide_00  Y_wide_00_N  VBN VDD VSS and2 rload={rl40}
Xwide_01    LO40 HI   HI   LO40 Y_wide_01  Y_wide_01_N  VBN VDD VSS and2 rload={rl40}
Xwide_10    HI   LO40 LO40 HI   Y_wide_10  Y_wide_10_N  VBN VDD VSS and2 rload={rl40}
Xwide_11    HI   LO40 HI   LO40 Y_wide_11  Y_wide_11_N  VBN VDD VSS and2 rload={rl40}

* and2 without M3
Xbare_00    LO   HI   LO   HI   Y_bare_00  Y_bare_00_N  VBN VDD VSS and2_no_m3
Xbare_01    LO   HI   HI   LO   Y_bare_01  Y_bare_01_N  VBN VDD VSS and2_no_m3
Xbare_10    HI   LO   LO   HI   Y_bare_10  Y_bare_10_N  VBN VDD VSS and2_no_m3
Xbare_11    HI   LO   HI   LO   Y_bare_11  Y_bare_11_N  VBN VDD VSS and2_no_m3

* and2 on the one-level record's own tail and reference
Xown_00     LO   HI   LO   HI   Y_own_00   Y_own_00_N   VBN1 VDD VSS and2 wtail={wt1} ntail={ngt1}
Xown_01     LO   HI   HI   LO   Y_own_01   Y_own_01_N   VBN1 VDD VSS and2 wtail={wt1} ntail={ngt1}
Xown_10     HI   LO   LO   HI   Y_own_10   Y_own_10_N   VBN1 VDD VSS and2 wtail={wt1} ntail={ngt1}
Xown_11     HI   LO   HI   LO   Y_own_11   Y_own_11_N   VBN1 VDD VSS and2 wtail={wt1} ntail={ngt1}

* ---- figures --------------------------------------------------------
* Margins and node ranges in mV, shares and errors in percent, each the
* least or greatest over the four vectors.
.control
set numdgt=10
define least4(x1, x2, x3, x4) min(min(x1, x2), min(x3, x4))
define most4(x1, x2, x3, x4) max(max(x1, x2), max(x3, x4))
define carries(current, tail) current ge tail / 2
define share_of_least(m1, s1, m2, s2) (m1 le m2) * s1 + (m1 gt m2) * s2
foreach celsius -40 27 120
  option temp=$celsius
  op
  * figure names write -40 C as m40
  set at = $celsius
  if $celsius lt 0
    let magnitude = abs($celsius)
    set at = m$&magnitude
  end

  * buffers, A = 1
  foreach cell buffer buffer_wide buffer_ideal
    let {$cell}_$at = (@n.x{$cell}.xmsw1.nsg13_lv_nmos[vds] - @n.x{$cell}.xmsw1.nsg13_lv_nmos[vdss]) * 1e3
    print {$cell}_$at
  end

  * device values of the AND2 copies
  foreach cell nominal wide bare own
    foreach vector 00 01 10 11
      let node_{$cell}_$vector = v(x{$cell}_{$vector}.tail)
      foreach device xmt xma xman
        let m_{$cell}_{$vector}_$device = @n.x{$cell}_{$vector}.{$device}.nsg13_lv_nmos[vds] - @n.x{$cell}_{$vector}.{$device}.nsg13_lv_nmos[vdss]
        let i_{$cell}_{$vector}_$device = @n.x{$cell}_{$vector}.{$device}.nsg13_lv_nmos[ids]
      end
    end
  end
  foreach cell nominal wide own
    foreach vector 00 01 10 11
      let m_{$cell}_{$vector}_xm3 = @n.x{$cell}_{$vector}.xm3.nsg13_lv_nmos[vds] - @n.x{$cell}_{$vector}.xm3.nsg13_lv_nmos[vdss]
      let i_{$cell}_{$vector}_xm3 = @n.x{$cell}_{$vector}.xm3.nsg13_lv_nmos[ids]
    end
  end

  * tail device and tail node
  foreach cell nominal bare own
    let {$cell}_tail_$at = least4(m_{$cell}_00_xmt, m_{$cell}_01_xmt, m_{$cell}_10_xmt, m_{$cell}_11_xmt) * 1e3
    let {$cell}_spread_$at = (most4(node_{$cell}_00, node_{$cell}_01, node_{$cell}_10, node_{$cell}_11) - least4(node_{$cell}_00, node_{$cell}_01, node_{$cell}_10, node_{$cell}_11)) * 1e3
    print {$cell}_tail_$at
    print {$cell}_spread_$at
  end

  * conducting upper device and M3
  foreach cell nominal wide
    let on = carries(i_{$cell}_01_xman, i_{$cell}_01_xmt) * carries(i_{$cell}_11_xma, i_{$cell}_11_xmt)
    let on = on * carries(i_{$cell}_00_xm3, i_{$cell}_00_xmt) * carries(i_{$cell}_10_xm3, i_{$cell}_10_xmt)
    if on eq 0
      echo "error: $cell at $celsius C: a selected device carries less than half of the tail"
    end
    let {$cell}_upper_$at = min(m_{$cell}_01_xman, m_{$cell}_11_xma) * 1e3
    let {$cell}_m3_$at = min(m_{$cell}_00_xm3, m_{$cell}_10_xm3) * 1e3
    print {$cell}_upper_$at
    print {$cell}_m3_$at
  end

  * idle M3, output swing and tail current
  let idle_m3_$at = min(m_nominal_01_xm3, m_nominal_11_xm3) * 1e3
  let idle_share_$at = share_of_least(m_nominal_01_xm3, i_nominal_01_xm3 / i_nominal_01_xmt, m_nominal_11_xm3, i_nominal_11_xm3 / i_nominal_11_xmt) * 100
  foreach vector 00 01 10 11
    let swing_$vector = abs(v(y_nominal_$vector) - v(y_nominal_{$vector}_n))
    let error_$vector = abs(i_nominal_{$vector}_xmt / iss - 1)
  end
  let swing_$at = least4(swing_00, swing_01, swing_10, swing_11) * 1e3
  let tail_error_$at = most4(error_00, error_01, error_10, error_11) * 100
  foreach figure idle_m3 idle_share swing tail_error
    print {$figure}_$at
  end
end
quit
.endc
.end
