DC margins of the buffer and the AND2
* ------------------------------------------------------------------
*  margin.sp  DC margins of the buffer and the AND2
* ------------------------------------------------------------------
* The 400 mV copies lengthen the load to 2 kohm and swing their
* inputs 400 mV. The runner keeps the devices that carry at least half
* of the tail.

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

.control
foreach celsius -40 27 120
  option temp=$celsius
  op
  foreach cell buffer buffer_wide buffer_ideal
    foreach device xmsw1 xmsw2
      unlet margin current
      let margin = @n.x{$cell}.{$device}.nsg13_lv_nmos[vds] - @n.x{$cell}.{$device}.nsg13_lv_nmos[vdss]
      let current = @n.x{$cell}.{$device}.nsg13_lv_nmos[ids]
      echo "result {$cell}_{$device}_margin_$celsius $&margin"
      echo "result {$cell}_{$device}_ids_$celsius $&current"
    end
  end
  foreach cell nominal wide bare own
    foreach vector 00 01 10 11
      unlet node output
      let node = v(x{$cell}_{$vector}.tail)
      let output = v(y_{$cell}_{$vector}) - v(y_{$cell}_{$vector}_n)
      echo "result {$cell}_{$vector}_tail_$celsius $&node"
      echo "result {$cell}_{$vector}_output_$celsius $&output"
      foreach device xmt xmb xmbn xma xman
        unlet margin current
        let margin = @n.x{$cell}_{$vector}.{$device}.nsg13_lv_nmos[vds] - @n.x{$cell}_{$vector}.{$device}.nsg13_lv_nmos[vdss]
        let current = @n.x{$cell}_{$vector}.{$device}.nsg13_lv_nmos[ids]
        echo "result {$cell}_{$vector}_{$device}_margin_$celsius $&margin"
        echo "result {$cell}_{$vector}_{$device}_ids_$celsius $&current"
      end
    end
  end
  foreach cell nominal wide own
    foreach vector 00 01 10 11
      unlet margin current
      let margin = @n.x{$cell}_{$vector}.xm3.nsg13_lv_nmos[vds] - @n.x{$cell}_{$vector}.xm3.nsg13_lv_nmos[vdss]
      let current = @n.x{$cell}_{$vector}.xm3.nsg13_lv_nmos[ids]
      echo "result {$cell}_{$vector}_xm3_margin_$celsius $&margin"
      echo "result {$cell}_{$vector}_xm3_ids_$celsius $&current"
    end
  end
  foreach cell buffer buffer_wide
    unlet margin current
    let margin = @n.x{$cell}.xmt.nsg13_lv_nmos[vds] - @n.x{$cell}.xmt.nsg13_lv_nmos[vdss]
    let current = @n.x{$cell}.xmt.nsg13_lv_nmos[ids]
    echo "result {$cell}_xmt_margin_$celsius $&margin"
    echo "result {$cell}_xmt_ids_$celsius $&current"
  end
end
quit
.endc
.end
