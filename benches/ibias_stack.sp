* ibias_stack.sp   voltage of two stacked bias diodes at ss, -40 C
.lib cornerMOSlv.lib mos_ss
.temp -40

* ------------------------------------------------------------- stack
* MB at the bottom, MR stacked on it with its body at ground, as the plan
* draws the LNA's bias mirror. 2 uA/um in MB at 100 uA.
.param wb = 50u
Iref 0 top dc 100u
XMR  top top mid 0 sg13_lv_nmos w={2*wb} l=0.13u ng=1
XMB  mid mid 0   0 sg13_lv_nmos w={wb}   l=0.13u ng=1

.control
foreach current 25u 50u 100u 200u
  alter iref dc = $current
  op
  print v(top) v(mid)
end
.endc
.end
