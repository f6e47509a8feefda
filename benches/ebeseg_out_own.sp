ebeseg_out own: dc drain current of each section against its unit count, gates on the block's own replica

.param on_a=1 on_b=1 on_c=1 on_d=1

vsup sup 0 {vdd}
rsup sup vdd 0.2
rvssp vssp 0 0.05

* replica at 1/8 of the unit current, cascode gate switched to vdd as the bias block does
irep vdd irep 150u
rcas vdd vcas 1k

* drains through the choke resistance, current read per side
vmp vdd fp 0
vmn vdd fn 0
rchp fp rfout_p 1
rchn fn rfout_n 1

* driver outputs at vref, a section off is pulled to ground
bga ga 0 v = v(vref) * on_a
bgb gb 0 v = v(vref) * on_b
bgc gc 0 v = v(vref) * on_c
bgd gd 0 v = v(vref) * on_d
rga_p ga ga_p 700
rga_n ga ga_n 700
rgb_p gb gb_p 700
rgb_n gb gb_n 700
rgc_p gc gc_p 700
rgc_n gc gc_n 700
rgd_p gd gd_p 700
rgd_n gd gd_n 700

xout rfout_p rfout_n ga_p ga_n gb_p gb_n gc_p gc_n gd_p gd_n vcas irep vref vssp ebeseg_out

.control
* each op starts a new plot, so running figures are kept as variables
op
let all_p = i(vmp)
let all_n = i(vmn)
set all_p = "$&all_p"
set all_n = "$&all_n"
let all_p_ma = all_p * 1e3
let all_n_ma = all_n * 1e3
echo "current_all_p_ma = $&all_p_ma"
echo "current_all_n_ma = $&all_n_ma"
echo "vref = $&v(vref)"

* one section on at a time
set worst = 0
foreach section a b c d
  alterparam on_a = 0
  alterparam on_b = 0
  alterparam on_c = 0
  alterparam on_d = 0
  alterparam on_$section = 1
  reset
  op
  let count = 1
  strcmp order $section c
  if $order = 0
    let count = 2
  end
  strcmp order $section d
  if $order = 0
    let count = 4
  end
  let ratio_p = (i(vmp) / count) / ($all_p / 8)
  let ratio_n = (i(vmn) / count) / ($all_n / 8)
  echo "ratio_p_$section = $&ratio_p"
  echo "ratio_n_$section = $&ratio_n"
  let worst = max($worst, max(abs(ratio_p - 1), abs(ratio_n - 1)))
  set worst = "$&worst"
end
let worst_pct = $worst * 100
echo "section_error_pct = $&worst_pct"
.endc
.end
