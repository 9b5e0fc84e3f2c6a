* Solver settings of the convergence check

* 0 production, 1 production at half its cap, 2 reference, 3 reference at twice its cap
.param setting=0
.param tmax={setting == 0 ? tmax_production : setting == 1 ? tmax_production / 2 : setting == 2 ? 0.125n : 0.25n}
.csparam setting={setting}

.control
* reference: gear with no device bypass and a tight charge tolerance
if $&setting >= 2
  option method=gear maxord=2 chgtol=1e-16 bypass=0
end
.endc
