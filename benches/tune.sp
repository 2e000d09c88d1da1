* tune: eight bands at vctrl 0.3 V and 0.9 V
.param vc=0.3 b0=0 b1=0 b2=0
vdd vdd 0 pwl(0 0 1n {vdd})
vctrl vctrl 0 {vc}
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}
xdut vdd 0 vctrl band0 band1 band2 out outb vco
cout out 0 50f
coutb outb 0 50f

.control
set num_threads=1
let code = 0
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      foreach vc 0.3 0.9
        if $vc < 0.6
          set level = _lo
        else
          set level = _hi
        end
        alterparam vc = $vc
        alterparam b0 = $b0
        alterparam b1 = $b1
        alterparam b2 = $b2
        reset
        tran 5p 35n 0 10p

        * five periods after 15 ns, crossings at half the settled supply
        let half = v(vdd)[length(v(vdd)) - 1] / 2
        let mid = v(out) - half
        meas tran period trig mid val=0 rise=1 td=15n targ mid val=0 rise=6 td=15n
        meas tran supply avg i(vdd) from=15n to=35n
        meas tran high max v(out) from=15n to=35n
        meas tran low min v(out) from=15n to=35n
        let ghz = 5 / period / 1e9
        let ma = -supply * 1e3
        let pct = 100 * (high - low) / (2 * half)
        echo "band$&code$level = $&ghz"
        echo "idd$&code$level = $&ma"
        echo "swing$&code$level = $&pct"
        destroy all
      end
      let code = code + 1
    end
  end
end
.endc
.end
