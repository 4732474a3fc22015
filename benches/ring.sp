ring: qc_vco into its dividers, every band at each control voltage
.param band=0 vc=300 tstop=5.5n
* frequency from the ring node after start-up, so the output buffer's duty loop settling does not bias it
.csparam tstop={tstop}
.option method=trap

vdd vdd 0 {vdd}
vlo lo 0 0

* control voltage in mv through the filter's impedance
vvc vcs 0 dc {vc*1m}
rvc vcs vctrl {6k*rscale}
cvc vctrl 0 {0.38p*cscale}

* band code and power-down
vb0 b0s 0 dc {vdd*(band - 2*floor(band/2))}
rb0 b0s b0 1k
vb1 b1s 0 dc {vdd*(floor(band/2) - 2*floor(band/4))}
rb1 b1s b1 1k
vb2 b2s 0 dc {vdd*floor(band/4)}
rb2 b2s b2 1k
vpd pds 0 pwl(0 {vdd} 50p {vdd} 70p 0)
rpd pds pd 1k

* ring loaded by the dividers
xvco vdd 0 vctrl b0 b1 b2 pd ck qc_vco
xdiv2 vdd 0 ck pd i q qc_div2
xdivm vdd 0 i lo lo lo fb qc_divm

.control
foreach vv 150 325 500
  foreach bb 0 1 2 3 4 5 6 7
    alterparam band = $bb
    alterparam vc = $vv
    reset
    tran 1p $&tstop 0 1p
    meas tran tfirst when v(xvco.n1)=0.35 rise=1 td=1.5n
    meas tran tlast when v(xvco.n1)=0.35 rise=7 td=1.5n
    let fr = 6/(tlast - tfirst)
    echo f_b{$bb}_v{$vv} = $&fr
  end
end
echo bench done
.endc
.end
