* cp_charge: charge per PFD pulse of the pump into 30 pF held by .ic at 0.3, 0.6 and 0.9 V
* The output starts from .ic with the bias at its operating point and settles for 500 ns.
* One pulse follows: up alone for 1 ns, dn alone for 1 ns, or both for the PFD's reset
* overlap of 300 ps; a run with no pulse gives the drift that the post step subtracts. At 0.6 V
* a lone 300 ps up pulse and a lone 300 ps dn pulse follow. Every run ends at 520 ns, about
* 19 ns after its pulse, by when the output has settled.
* Widths are taken at half height, so the flat top is the width less one 50 ps edge.
.param upon=0 dnon=0 width=1n vstart=0.6 edge=50p cload=30p
vdd vdd 0 {vdd}
vup up 0 pulse(0 {upon*vdd} 500n {edge} {edge} {width-edge} 1)
vdn dn 0 pulse(0 {dnon*vdd} 500n {edge} {edge} {width-edge} 1)
cload cp_out 0 {cload}
xdut vdd 0 up dn cp_out cp
.ic v(cp_out)={vstart}

* The charge is a few parts in a thousand of the output's voltage, so the time step is held by
* a tight local error (trtol=1) and Newton tolerance (reltol=1e-4). On the schematic at tt and
* 0.6 V this gives the charges of a 5 ps largest step within 0.002 fC, where the defaults with a
* 1 ns largest step read 0.6 fC high for up.
.options reltol=1e-4 trtol=1

.control
set num_threads=1
* the load's capacitance for the post step, read from the element itself; no operating
* point is run for it, since cp_out has no DC path without the transient's .ic
let cload_pf = @cload[capacitance] * 1e12
echo "cload_pf = $&cload_pf"
wrdata cp_charge_cload.txt cload_pf
foreach held 300 600 900
  let volts = $held / 1000
  alterparam vstart = $&volts
  * kinds 0 to 3: no pulse, up alone, dn alone, both for the overlap
  foreach kind 0 1 2 3
    let upon = ($kind eq 1) + ($kind eq 3)
    let dnon = ($kind eq 2) + ($kind eq 3)
    let width = 1n - 0.7n * ($kind eq 3)
    alterparam upon = $&upon
    alterparam dnon = $&dnon
    alterparam width = $&width
    if $kind eq 0
      set name = base
    end
    if $kind eq 1
      set name = up
    end
    if $kind eq 2
      set name = dn
    end
    if $kind eq 3
      set name = both
    end
    reset
    tran 1n 520n
    wrdata cp_charge_{$held}_{$name}.txt v(cp_out)
  end
end

* a lone 300 ps up pulse and a lone 300 ps dn pulse at 0.6 V: a driver chain too slow for the
* reset overlap swallows them, which the net charge of the overlap alone cannot tell
alterparam vstart = 0.6
alterparam width = 300p
foreach kind 1 2
  let upon = ($kind eq 1)
  let dnon = ($kind eq 2)
  alterparam upon = $&upon
  alterparam dnon = $&dnon
  if $kind eq 1
    set name = up
  end
  if $kind eq 2
    set name = dn
  end
  reset
  tran 1n 520n
  wrdata cp_charge_600_short_{$name}.txt v(cp_out)
end
.endc
.end
