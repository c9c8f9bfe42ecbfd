bias current over temperature and supply at tt
.include corner_tt.spice
.include ../../cells/rectifier.spice
Xbias vbp vctl 0 hold bias

* one comparator branch as the load
XMPload load vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=3
Vload load 0 1
Vctl vctl 0 3.3

.control
set num_threads=1
foreach supply 1.8 3.3
  alter Vctl dc = $supply
  foreach celsius -40 27 125
    set temp = $celsius
    op
    let branch_ua = i(Vload)*1e6
    let supply_ua = -i(Vctl)*1e6
    echo "vctl $supply temp $celsius branch_ua $&branch_ua bias_supply_ua $&supply_ua x $&v(xbias.x)"
  end
end
.endc
.end
