dogwood-drain mode_sw: the mode switches at the channel's operating point in each mode, on-resistance of the closed ones and leakage of the open ones, 10 nA
.include $ROOT/benches/fixture.sp

.param idet=10n q=0 tsel=1

* SUPPLIES
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* CONTROLS: active, reset switch open
VPD pdsrc 0 0
XPD PD pdsrc driver
VRST rstsrc 0 0
XRST CFRST rstsrc driver

* REFERENCE AND DETECTOR: 10 nA, the largest baseline shift across the switches
VMARK mark 0 0
XH IN IREF AVDD mark harness idet={idet} q={q}

XMODE TSEL0 TSEL1 TPEN TP AVDD DVDD mode_pins tsel={tsel}
XDUT IN OUT AVDD 0 DVDD 0 IREF PD CFRST AVDDOK TSEL0 TSEL1 TPEN TP dogwood_afe
COUT OUT 0 2p

* Each switch by its device: the shaper's MSH (R_F2B's short), MSL (R_F2L's
* short) and MLG (C_F2X's series); the integrator's MSHB (C3M's series) and MLG (C3X's series); the
* test-pulse mux's MTN and MTP (TP to INJ, open with TPEN low). A closed switch
* in the signal path prints 1/gds in kohm, an open one its drain current in pA.
.control
set num_threads=1
let k = 0
foreach mode 0.5 1 2
  let k = k + 1
  alterparam tsel = $mode
  reset
  op
  let sh_msh = @m.xdut.xsh.xfb.xmsh.msky130_fd_pr__nfet_01v8[gds]
  let sh_mlg = @m.xdut.xsh.xfb.xmlg.msky130_fd_pr__nfet_01v8[gds]
  let sh_msl = @m.xdut.xsh.xfb.xmsl.msky130_fd_pr__nfet_01v8[gds]
  let in_mshb = @m.xdut.xint.xfb.xmshb.msky130_fd_pr__nfet_01v8[gds]
  let in_mlg = @m.xdut.xint.xfb.xmlg.msky130_fd_pr__nfet_01v8[gds]
  let i_sh_msh = abs(@m.xdut.xsh.xfb.xmsh.msky130_fd_pr__nfet_01v8[id])
  let i_sh_mlg = abs(@m.xdut.xsh.xfb.xmlg.msky130_fd_pr__nfet_01v8[id])
  let i_in_mshb = abs(@m.xdut.xint.xfb.xmshb.msky130_fd_pr__nfet_01v8[id])
  let i_in_mlg = abs(@m.xdut.xint.xfb.xmlg.msky130_fd_pr__nfet_01v8[id])
  if k = 1
    let v_ron_msh_05_kohm = 1e-3/sh_msh
    echo "ron_msh_05_kohm = $&v_ron_msh_05_kohm"
    let v_ioff_sh_mlg_05_pa = 1e12*i_sh_mlg
    echo "ioff_sh_mlg_05_pa = $&v_ioff_sh_mlg_05_pa"
    let v_ioff_int_mshb_05_pa = 1e12*i_in_mshb
    echo "ioff_int_mshb_05_pa = $&v_ioff_int_mshb_05_pa"
    let v_ioff_int_mlg_05_pa = 1e12*i_in_mlg
    echo "ioff_int_mlg_05_pa = $&v_ioff_int_mlg_05_pa"
  end
  if k = 2
    let v_ron_int_mshb_1_kohm = 1e-3/in_mshb
    echo "ron_int_mshb_1_kohm = $&v_ron_int_mshb_1_kohm"
    let v_ron_sh_msl_1_kohm = 1e-3/sh_msl
    echo "ron_sh_msl_1_kohm = $&v_ron_sh_msl_1_kohm"
    let v_ioff_msh_1_pa = 1e12*i_sh_msh
    echo "ioff_msh_1_pa = $&v_ioff_msh_1_pa"
    let v_ioff_sh_mlg_1_pa = 1e12*i_sh_mlg
    echo "ioff_sh_mlg_1_pa = $&v_ioff_sh_mlg_1_pa"
    let v_ioff_int_mlg_1_pa = 1e12*i_in_mlg
    echo "ioff_int_mlg_1_pa = $&v_ioff_int_mlg_1_pa"
  end
  if k = 3
    let v_ron_sh_mlg_2_kohm = 1e-3/sh_mlg
    echo "ron_sh_mlg_2_kohm = $&v_ron_sh_mlg_2_kohm"
    let v_ron_int_mshb_2_kohm = 1e-3/in_mshb
    echo "ron_int_mshb_2_kohm = $&v_ron_int_mshb_2_kohm"
    let v_ron_int_mlg_2_kohm = 1e-3/in_mlg
    echo "ron_int_mlg_2_kohm = $&v_ron_int_mlg_2_kohm"
    let v_ioff_msh_2_pa = 1e12*i_sh_msh
    echo "ioff_msh_2_pa = $&v_ioff_msh_2_pa"
  end
end
let i_tp = abs(@m.xdut.xmux.xmtn.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xmux.xmtp.msky130_fd_pr__pfet_01v8[id])
let v_ioff_tp_mux_pa = 1e12*i_tp
echo "ioff_tp_mux_pa = $&v_ioff_tp_mux_pa"
.endc
.end
