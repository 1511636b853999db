orcbiquad centre frequency at all 25 unit counts
.include ../top/orcbiquad.spice
.include ../top/transducer.spice
.include harness/nodesets.spice

vsupply vdd 0 {vdd}
vsig sig 0 dc 0 ac 1
xsrc inp inn vcm sig transducer
xdut inp inn outp outn vcm t30 t31 t32 t33 t40 t41 t42 t43 0 0 0 0 0 0 0 0 0 0 0 0 comp vdd 0 orcbiquad
cloadp outp 0 100f
cloadn outn 0 100f

vt30 t30 0 0
vt31 t31 0 0
vt32 t32 0 0
vt33 t33 0 0
vt40 t40 0 0
vt41 t41 0 0
vt42 t42 0 0
vt43 t43 0 0

* saved vectors
.save v(outp) v(outn)

* KLU in place of the default sparse solver, for speed (doc/ci_time.rst,
* "Solver and operating points").
.option klu

.control
set num_threads=1
let supply = @vsupply[dc]

* Each sweep covers 0.6 to 6 MHz, which holds f0 at every code and corner. It
* starts on a point of a sweep from 200 kHz at 200 points a decade, so it reads
* the same points that the full sweep does near f0.
foreach n3 4 5 6 7 8
  foreach n4 4 5 6 7 8

    * thermometer pins from the unit counts
    let p = ($n3 gt 4)*supply
    alter vt30 dc = $&p
    let p = ($n3 gt 5)*supply
    alter vt31 dc = $&p
    let p = ($n3 gt 6)*supply
    alter vt32 dc = $&p
    let p = ($n3 gt 7)*supply
    alter vt33 dc = $&p
    let p = ($n4 gt 4)*supply
    alter vt40 dc = $&p
    let p = ($n4 gt 5)*supply
    alter vt41 dc = $&p
    let p = ($n4 gt 6)*supply
    alter vt42 dc = $&p
    let p = ($n4 gt 7)*supply
    alter vt43 dc = $&p

    ac dec 200 603990.3440804067 6.04meg
    let fpeak = 0
    let hm = mag(v(outp)-v(outn))
    let slope = deriv(hm)
    meas ac fpeak when slope=0 fall=1
    echo "f0_{$n3}_{$n4}_hz = $&fpeak"
  end
end

* four and four again, after the nominal and every other code
foreach pin vt30 vt31 vt32 vt33 vt40 vt41 vt42 vt43
  alter $pin dc = 0
end
ac dec 200 603990.3440804067 6.04meg
let hm = mag(v(outp)-v(outn))
let slope = deriv(hm)
meas ac fagain when slope=0 fall=1
echo "f0_4_4_again_hz = $&fagain"
.endc
.end
