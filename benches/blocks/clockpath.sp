clock path block bench: dtbg and both dtsec at a set of codes, vcs ripple and time constant

.param code=32
.param tclk=10n
.param tedge=83p

Vdd vdd 0 {vdd}
Ibias ibias 0 10u

* trim word, thermometer
Vt0 t0 0 {vdd*(code>0)}
Vt1 t1 0 {vdd*(code>1)}
Vt2 t2 0 {vdd*(code>2)}
Vt3 t3 0 {vdd*(code>3)}
Vt4 t4 0 {vdd*(code>4)}
Vt5 t5 0 {vdd*(code>5)}
Vt6 t6 0 {vdd*(code>6)}
Vt7 t7 0 {vdd*(code>7)}
Vt8 t8 0 {vdd*(code>8)}
Vt9 t9 0 {vdd*(code>9)}
Vt10 t10 0 {vdd*(code>10)}
Vt11 t11 0 {vdd*(code>11)}
Vt12 t12 0 {vdd*(code>12)}
Vt13 t13 0 {vdd*(code>13)}
Vt14 t14 0 {vdd*(code>14)}
Vt15 t15 0 {vdd*(code>15)}
Vt16 t16 0 {vdd*(code>16)}
Vt17 t17 0 {vdd*(code>17)}
Vt18 t18 0 {vdd*(code>18)}
Vt19 t19 0 {vdd*(code>19)}
Vt20 t20 0 {vdd*(code>20)}
Vt21 t21 0 {vdd*(code>21)}
Vt22 t22 0 {vdd*(code>22)}
Vt23 t23 0 {vdd*(code>23)}
Vt24 t24 0 {vdd*(code>24)}
Vt25 t25 0 {vdd*(code>25)}
Vt26 t26 0 {vdd*(code>26)}
Vt27 t27 0 {vdd*(code>27)}
Vt28 t28 0 {vdd*(code>28)}
Vt29 t29 0 {vdd*(code>29)}
Vt30 t30 0 {vdd*(code>30)}
Vt31 t31 0 {vdd*(code>31)}
Vt32 t32 0 {vdd*(code>32)}
Vt33 t33 0 {vdd*(code>33)}
Vt34 t34 0 {vdd*(code>34)}
Vt35 t35 0 {vdd*(code>35)}
Vt36 t36 0 {vdd*(code>36)}
Vt37 t37 0 {vdd*(code>37)}
Vt38 t38 0 {vdd*(code>38)}
Vt39 t39 0 {vdd*(code>39)}
Vt40 t40 0 {vdd*(code>40)}
Vt41 t41 0 {vdd*(code>41)}
Vt42 t42 0 {vdd*(code>42)}
Vt43 t43 0 {vdd*(code>43)}
Vt44 t44 0 {vdd*(code>44)}
Vt45 t45 0 {vdd*(code>45)}
Vt46 t46 0 {vdd*(code>46)}
Vt47 t47 0 {vdd*(code>47)}
Vt48 t48 0 {vdd*(code>48)}
Vt49 t49 0 {vdd*(code>49)}
Vt50 t50 0 {vdd*(code>50)}
Vt51 t51 0 {vdd*(code>51)}
Vt52 t52 0 {vdd*(code>52)}
Vt53 t53 0 {vdd*(code>53)}
Vt54 t54 0 {vdd*(code>54)}
Vt55 t55 0 {vdd*(code>55)}
Vt56 t56 0 {vdd*(code>56)}
Vt57 t57 0 {vdd*(code>57)}
Vt58 t58 0 {vdd*(code>58)}
Vt59 t59 0 {vdd*(code>59)}
Vt60 t60 0 {vdd*(code>60)}
Vt61 t61 0 {vdd*(code>61)}
Vt62 t62 0 {vdd*(code>62)}

* 100 MHz clock, 1.1 V common mode, 0.8 Vpp differential, 50 ohm per side
Vckp ckp_src 0 pulse(0.9 1.3 1n {tedge} {tedge} {tclk/2-tedge} {tclk})
Vckn ckn_src 0 pulse(1.3 0.9 1n {tedge} {tedge} {tclk/2-tedge} {tclk})
Rckp ckp_src clkp 50
Rckn ckn_src clkn 50

Xbias ibias
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ vcs0 vcs1 vdd 0 dtbg
Xsec0 clkp clkn vcs0 r0 vdd 0 dtsec
Xsec1 clkn clkp vcs1 r1 vdd 0 dtsec

* nonoverlap input
Cr0 r0 0 30f
Cr1 r1 0 30f

* The time constant of vcs1 comes from a small-signal current into it with the
* clock stopped; the bias point is that of one clock phase.
Iprobe 0 vcs1 dc 0 ac 1

.option noinit klu reltol=1e-5
.control
set num_threads=1
save v(clkp) v(clkn) v(r0) v(r1) v(vcs0) v(vcs1) v(vdd) @vdd[i]
foreach c 0 32 63
  alterparam code=$c
  reset
  tran 10p 44n
  meas tran t0 when v(r0)=0.9 fall=4
  meas tran t1 when v(r1)=0.9 fall=4
  meas tran tck0 when v(clkp)=v(clkn) cross=7
  meas tran tck1 when v(clkp)=v(clkn) cross=8
  meas tran vc0 avg v(vcs0) from=31n to=41n
  meas tran vc1 avg v(vcs1) from=31n to=41n
  meas tran top1 max v(vcs1) from=31n to=41n
  meas tran bottom1 min v(vcs1) from=31n to=41n
  meas tran idd avg i(vdd) from=31n to=41n
  meas tran supply avg v(vdd) from=31n to=41n
  let delay0_ps = (t0 - tck1)*1e12
  let delay1_ps = (t1 - tck0)*1e12
  let ripple1_mv = (top1 - bottom1)*1e3
  let power_mw = -idd*supply*1e3
  print delay0_ps
  print delay1_ps
  print ripple1_mv
  print power_mw
  ac dec 40 1e6 1e11
  let gain = mag(v(vcs1))
  meas ac r_low find gain at=1e6
  let corner_gain = r_low/sqrt(2)
  meas ac f_corner when gain=corner_gain fall=1
  let tau_vcs_ns = 1e9/(2*pi*f_corner)
  print tau_vcs_ns
  setplot tran1
end
.endc
.end
