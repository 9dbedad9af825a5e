# Pin sides: sampled words and REF on the left, divider controls on the right, codes on top, SoC port below

proc port_names {patterns} {
  set names [list]
  foreach pattern $patterns {
    foreach port [get_ports -quiet $pattern] {
      lappend names [get_full_name $port]
    }
  }
  return $names
}

set_io_pin_constraint -region left:* -pin_names [port_names {tdc_q[*] div_r[*] div_f[*] ref_clk}]
set_io_pin_constraint -region right:* -pin_names [port_names {p[*] div_rst_n}]
set_io_pin_constraint -region top:* -pin_names [port_names {coarse[*] fine[*]}]
set_io_pin_constraint -region bottom:* -pin_names [port_names {
  rst_n reg_addr[*] reg_wdata[*] reg_write reg_rdata[*] locked busy cal_failed lock_lost refused
}]
