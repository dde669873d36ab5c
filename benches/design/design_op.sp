* pigota small-signal parameters and node-X capacitance, both modes
* ----------------------------------------------------------------------------
* design_op.sp  Small-signal parameters and node-X capacitance
* ----------------------------------------------------------------------------
.include ../ac_open.inc
.param fast=1

.control
let fastmode = 1
set mode = fast
repeat 2
  if fastmode = 0
    alterparam fast=0
    reset
  end
  op

  * stage-1 pair and cascode, loads, stage 2
  let xm1_id  = @n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[ids]
  let xm1_gm  = @n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[gm]
  let xm1_ratio = @n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[gm] / @n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[gds]
  echo "device $mode xm1 id=$&xm1_id gm=$&xm1_gm gm/gds=$&xm1_ratio"
  let xm1c_id  = @n.xdut.xcore.xamp.xm1c.nsg13_lv_nmos[ids]
  let xm1c_gm  = @n.xdut.xcore.xamp.xm1c.nsg13_lv_nmos[gm]
  let xm1c_ratio = @n.xdut.xcore.xamp.xm1c.nsg13_lv_nmos[gm] / @n.xdut.xcore.xamp.xm1c.nsg13_lv_nmos[gds]
  echo "device $mode xm1c id=$&xm1c_id gm=$&xm1c_gm gm/gds=$&xm1c_ratio"
  let xm3f_id  = @n.xdut.xcore.xamp.xm3f.nsg13_lv_pmos[ids]
  let xm3f_gm  = @n.xdut.xcore.xamp.xm3f.nsg13_lv_pmos[gm]
  let xm3f_ratio = @n.xdut.xcore.xamp.xm3f.nsg13_lv_pmos[gm] / @n.xdut.xcore.xamp.xm3f.nsg13_lv_pmos[gds]
  echo "device $mode xm3f id=$&xm3f_id gm=$&xm3f_gm gm/gds=$&xm3f_ratio"
  let xm3m_id  = @n.xdut.xcore.xamp.xm3m.nsg13_lv_pmos[ids]
  let xm3m_gm  = @n.xdut.xcore.xamp.xm3m.nsg13_lv_pmos[gm]
  let xm3m_ratio = @n.xdut.xcore.xamp.xm3m.nsg13_lv_pmos[gm] / @n.xdut.xcore.xamp.xm3m.nsg13_lv_pmos[gds]
  echo "device $mode xm3m id=$&xm3m_id gm=$&xm3m_gm gm/gds=$&xm3m_ratio"
  let xm3c_id  = @n.xdut.xcore.xamp.xm3c.nsg13_lv_pmos[ids]
  let xm3c_gm  = @n.xdut.xcore.xamp.xm3c.nsg13_lv_pmos[gm]
  let xm3c_ratio = @n.xdut.xcore.xamp.xm3c.nsg13_lv_pmos[gm] / @n.xdut.xcore.xamp.xm3c.nsg13_lv_pmos[gds]
  echo "device $mode xm3c id=$&xm3c_id gm=$&xm3c_gm gm/gds=$&xm3c_ratio"
  let xm6_id  = @n.xdut.xcore.xamp.xm6.nsg13_lv_pmos[ids]
  let xm6_gm  = @n.xdut.xcore.xamp.xm6.nsg13_lv_pmos[gm]
  let xm6_ratio = @n.xdut.xcore.xamp.xm6.nsg13_lv_pmos[gm] / @n.xdut.xcore.xamp.xm6.nsg13_lv_pmos[gds]
  echo "device $mode xm6 id=$&xm6_id gm=$&xm6_gm gm/gds=$&xm6_ratio"
  let xm7_id  = @n.xdut.xcore.xamp.xm7.nsg13_lv_nmos[ids]
  let xm7_gm  = @n.xdut.xcore.xamp.xm7.nsg13_lv_nmos[gm]
  let xm7_ratio = @n.xdut.xcore.xamp.xm7.nsg13_lv_nmos[gm] / @n.xdut.xcore.xamp.xm7.nsg13_lv_nmos[gds]
  echo "device $mode xm7 id=$&xm7_id gm=$&xm7_gm gm/gds=$&xm7_ratio"

  * node X without Cc: Cgs of M6, the cascode drains, the bank's switch
  * drains, the start-up pull-down and the 10 fF wire estimate
  let cgs6   = @n.xdut.xcore.xamp.xm6.nsg13_lv_pmos[cgs]
  let cjncas = @n.xdut.xcore.xamp.xm1c.nsg13_lv_nmos[cjd]
  let cjpcas = @n.xdut.xcore.xamp.xm3c.nsg13_lv_pmos[cjd]
  let cjtn   = @n.xdut.xcore.xbkp.xtn1.nsg13_lv_nmos[cjd]
  let cjtp   = @n.xdut.xcore.xbkp.xtp1.nsg13_lv_pmos[cjd]
  let cjpull = @n.xdut.xcore.xamp.xsxp.nsg13_lv_nmos[cjd]
  let cx_ff  = 1e15 * (cgs6 + cjncas + cjpcas + cjtn + cjtp + cjpull + 10f)
  echo "node_x $mode cgs6=$&cgs6 cj_ncas=$&cjncas cj_pcas=$&cjpcas cj_tgn=$&cjtn cj_tgp=$&cjtp cj_pull=$&cjpull total_ff=$&cx_ff"
  let fastmode = 0
  set mode = slow
end
.endc
.end
