cp mismatch: up against down current at code 3 over 30 fixed seeds, with the bias drawn too
.include $HEADER
.include $NETLIST
.param mismatch=0

* SUPPLY, BIAS AND CONTROLS
* mode 0 holds dn, mode vdd holds up. Code 3 is the lowest trimmed code.
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd nb pb nr bias
Vmode mode 0 0
Eup up 0 mode 0 1
Eupb upb 0 vdd mode 1
Edn dn 0 vdd mode 1
Ednb dnb 0 mode 0 1
Vhigh high 0 {vdd}
Vctrl vctrl 0 {vdd/2}
Xcp vdd 0 vdd up upb dn dnb high high 0 0 nb pb vctrl cp

* RING-LEG LOAD ON NR
Nrl1 nr nr rmid 0 nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)}
Nrl2 rmid nr 0 0 nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)}

* FILTER RESISTOR, READ BACK FOR ITS VALUE
Rfilter rf 0 {8k*rscale}

.control
set num_threads=1
op
let vsupply = v(vdd)
set vsup = "$&vsupply"
set rfilter = "$&@rfilter[resistance]"
set count = 0
set sum = 0
set squares = 0
set worst = 0
set iu_sum = 0
set iu_squares = 0

* DRAWS
* The seed fixes the sequence, so each seed draws the same offsets every run. The header's own seed
* cannot be changed between runs of one deck, so the offsets are applied with alter, 15 mV sigma on
* every transistor of bias and cp. The name lists must follow the two netlists.
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  setseed $seed
  foreach name en_p en_n bm_p1 bm_p2 bm_n1 bm_n2 bm_off st_sense st_kick lad_sw ota_tail ota_ref0 ota_ref1 ota_ref2 ota_ref3 ota_fb0 ota_fb1 ota_fb2 ota_fb3 ota_ld1 ota_ld2 ota_off ota_park out pb_off gc_unit gc_casc gc_sink fn_casc nb_off fr0 fr1 fr2 fr3 fr4 fr5 fr6 fr7 fr8 fr9 fr10 fr11 fr12 fr13 fr14 fr15 fr_casc nr0a nr0b nr1a nr1b nr2a nr2b nr3a nr3b nr_off
    let offset = 15m * sgauss(0)
    alter @n.xbias.n{$name}[delvtrand] = $&offset
  end
  foreach bank pb fn nb
    let index = 0
    while index lt 16
      let offset = 15m * sgauss(0)
      alter @n.xbias.n{$bank}{$&index}[delvtrand] = $&offset
      let index = index + 1
    end
  end
  foreach name u0_sw u1_sw u2_sw u3_sw inv0 inv1 inv2 inv3 d0_sw d1_sw d2_sw d3_sw uc dc up_out up_dump dn_out dn_dump cb_diode cb_sink cb_unit cb_casc cb_ndiode off_vcp off_us off_ds bf_in bf_fb bf_ld1 bf_ld2
    let offset = 15m * sgauss(0)
    alter @n.xcp.n{$name}[delvtrand] = $&offset
  end
  foreach bank ub db u0_ u1_ u2_ u3_ d0_ d1_ d2_ d3_
    let index = 0
    while index lt 16
      let offset = 15m * sgauss(0)
      alter @n.xcp.n{$bank}{$&index}[delvtrand] = $&offset
      let index = index + 1
    end
  end

  alter vmode dc = 0
  op
  let idn = -i(vctrl)
  let iu = 0
  let index = 0
  while index lt 16
    let iu = iu + @n.xbias.nnb{$&index}[ids]
    let index = index + 1
  end
  set idn = "$&idn"
  set iu = "$&iu"
  alter vmode dc = $vsup
  op
  let iup = i(vctrl)
  let mismatch_s{$seed}_pct = 100 * (iup - $idn) / $idn
  let iu_r = $iu * $rfilter / $vsup
  print mismatch_s{$seed}_pct
  let sum = $sum + mismatch_s{$seed}_pct
  let squares = $squares + mismatch_s{$seed}_pct ^ 2
  let worst = max($worst, abs(mismatch_s{$seed}_pct))
  let iu_sum = $iu_sum + iu_r
  let iu_squares = $iu_squares + iu_r ^ 2
  let count = $count + 1
  set sum = "$&sum"
  set squares = "$&squares"
  set worst = "$&worst"
  set iu_sum = "$&iu_sum"
  set iu_squares = "$&iu_squares"
  set count = "$&count"
end

* STATISTICS
let seeds = $count
let mismatch_mean_pct = $sum / seeds
let mismatch_sigma_pct = sqrt(($squares - seeds * mismatch_mean_pct ^ 2) / (seeds - 1))
let mismatch_3sigma_pct = 3 * mismatch_sigma_pct
let mismatch_worst_pct = $worst
let iu_r_over_vdd_mean = $iu_sum / seeds
let iu_r_over_vdd_sigma_pct = 100 * sqrt(($iu_squares - seeds * iu_r_over_vdd_mean ^ 2) / (seeds - 1)) / iu_r_over_vdd_mean
print seeds mismatch_mean_pct mismatch_sigma_pct mismatch_3sigma_pct mismatch_worst_pct iu_r_over_vdd_mean iu_r_over_vdd_sigma_pct
.endc
.end
