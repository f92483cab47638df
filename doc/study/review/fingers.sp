Drawn fingers against one wide finger
* ------------------------------------------------------------------
*  fingers.sp  Drawn fingers against one wide finger
* ------------------------------------------------------------------
* Each device is simulated twice, at its drawn finger count and as one
* finger of the same total width, at -40 C, 27 C and 120 C.
*   switch  the buffer's switch at the crossing point: gate and drain
*           at VDD - swing / 2, iss / 2 drawn from its source
*   tail    the shared tail with its drain at 0.35 V, its gate set by
*           a diode-connected copy fed with iss
*   mirror  the shared tail on the reference's VBN, drain at 0.35 V

.include corner.sp
.include sizes.sp
.include cells.sp

.param vcm   = {vh - sw / 2}
.param vnode = 0.35

VDD  VDD  0 {vh}
VCM  CM   0 {vcm}
VNODE NODE 0 {vnode}

* ---- switch ---------------------------------------------------------
XSWD CM CM SD 0 sg13_lv_nmos w={wb} l={lp} ng={ngb}
XSW1 CM CM S1 0 sg13_lv_nmos w={wb} l={lp} ng=1
ISWD SD 0 {iss / 2}
ISW1 S1 0 {iss / 2}

* ---- tail at iss ----------------------------------------------------
* A diode-connected copy of each tail, fed with iss, sets its gate.
ITD  VDD GD {iss}
IT1  VDD G1 {iss}
XTDD GD GD 0 0 sg13_lv_nmos w={wt} l={lt} ng={ngt}
XT1D G1 G1 0 0 sg13_lv_nmos w={wt} l={lt} ng=1
XTD  NODE GD 0 0 sg13_lv_nmos w={wt} l={lt} ng={ngt}
XT1  NODE G1 0 0 sg13_lv_nmos w={wt} l={lt} ng=1

* ---- mirror ---------------------------------------------------------
XBIAS VBN 0 bias
VMD  NODE MD 0
VM1  NODE M1 0
XMD  MD VBN 0 0 sg13_lv_nmos w={wt} l={lt} ng={ngt}
XM1  M1 VBN 0 0 sg13_lv_nmos w={wt} l={lt} ng=1

* Figures in mS, mV and uA, and each one-finger figure against the
* drawn one in percent.
.control
set numdgt=10
foreach celsius -40 27 120
  option temp=$celsius
  op
  * figure names write -40 C as m40
  set at = $celsius
  if $celsius lt 0
    let magnitude = abs($celsius)
    set at = m$&magnitude
  end
  let gm_d_$at = @n.xswd.nsg13_lv_nmos[gm] * 1e3
  let gm_1_$at = @n.xsw1.nsg13_lv_nmos[gm] * 1e3
  let vdsat_d_$at = @n.xtd.nsg13_lv_nmos[vdss] * 1e3
  let vdsat_1_$at = @n.xt1.nsg13_lv_nmos[vdss] * 1e3
  let mirror_d_$at = i(vmd) * 1e6
  let mirror_1_$at = i(vm1) * 1e6
  let gm_lost_$at = 100 * (1 - gm_d_$at / gm_1_$at)
  let vdsat_excess_$at = 100 * (vdsat_1_$at / vdsat_d_$at - 1)
  let mirror_excess_$at = 100 * (mirror_1_$at / mirror_d_$at - 1)
  foreach figure gm_d gm_1 vdsat_d vdsat_1 mirror_d mirror_1 gm_lost vdsat_excess mirror_excess
    print {$figure}_$at
  end
end
quit
.endc
.end
