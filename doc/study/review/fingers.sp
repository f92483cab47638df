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
VTD  NODE TD 0
VT1  NODE T1 0
XTD  TD GD 0 0 sg13_lv_nmos w={wt} l={lt} ng={ngt}
XT1  T1 G1 0 0 sg13_lv_nmos w={wt} l={lt} ng=1

* ---- mirror ---------------------------------------------------------
XBIAS VBN 0 bias
VMD  NODE MD 0
VM1  NODE M1 0
XMD  MD VBN 0 0 sg13_lv_nmos w={wt} l={lt} ng={ngt}
XM1  M1 VBN 0 0 sg13_lv_nmos w={wt} l={lt} ng=1

.control
foreach celsius -40 27 120
  option temp=$celsius
  op
  foreach form d 1
    unlet gm vdsat tail mirror
    let gm = @n.xsw{$form}.nsg13_lv_nmos[gm]
    let tail = i(vt{$form})
    let vdsat = @n.xt{$form}.nsg13_lv_nmos[vdss]
    let mirror = i(vm{$form})
    echo "result switch_gm_{$form}_$celsius $&gm"
    echo "result tail_current_{$form}_$celsius $&tail"
    echo "result tail_vdsat_{$form}_$celsius $&vdsat"
    echo "result mirror_current_{$form}_$celsius $&mirror"
  end
end
quit
.endc
.end
