* res_xhigh_po unit against its voltage

* one core unit, 0.35 x 3.27 um, across a stepped source; each figure r_kohm_at_N is its resistance at N volts
Vunit top 0 0
XR top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.27

.control
set num_threads=1

* Solve each step by plain Newton iterations, without the configuration's gmin stepping (noopiter). Beyond
* the body's zero the model also has a root at a large current, which gmin stepping finds instead.
option noopiter=0
foreach volts 1 10 30 50 54 55 60
  alter vunit dc = $volts
  op
  let ohms = v(top) / (-i(vunit))
  let kohms = ohms / 1000
  echo "r_kohm_at_$volts = $&kohms"
end
rusage all
.endc
.end
