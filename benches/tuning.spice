tuning range and damping at the extreme codes
.include analog/sokel_tune.spice

* supply, mid-rail and reference
vsupply vdd 0 {vdd}
vmid vmid 0 {vdd/2}
rvcm vmid vcm 2k
iref vdd iref 1u
riref vdd iref 100meg

* tone
vtone tone vmid dc 0 ac 1
rtone tone in 1k

* clock still, comparator off
vclock clks 0 0
rclock clks clk 100
ven ens 0 0
ren ens en 1k

* code inputs
vf0 ftrim0s 0 0
vf1 ftrim1s 0 0
vf2 ftrim2s 0 0
vf3 ftrim3s 0 0
vf4 ftrim4s 0 0
vf5 ftrim5s 0 0
vt0 ctrim0s 0 0
vt1 ctrim1s 0 0
vt2 ctrim2s 0 0
rftrim0 ftrim0s ftrim0 1k
rftrim1 ftrim1s ftrim1 1k
rftrim2 ftrim2s ftrim2 1k
rftrim3 ftrim3s ftrim3 1k
rftrim4 ftrim4s ftrim4 1k
rftrim5 ftrim5s ftrim5 1k
rctrim0 ctrim0s ctrim0 1k
rctrim1 ctrim1s ctrim1 1k
rctrim2 ctrim2s ctrim2 1k

xdut vdd 0 vcm iref in out clk en dec ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 ctrim0 ctrim1 ctrim2 0 0 0 0 sokel_tune
cload out 0 5p

.control
op
let supply = v(vdd)
set high = "$&supply"
foreach ctrim 0 4 7
  foreach ftrim 0 63
    let c = $ctrim
    let f = $ftrim
    let l0 = $high * (floor(f / 1) % 2)
    let l1 = $high * (floor(f / 2) % 2)
    let l2 = $high * (floor(f / 4) % 2)
    let l3 = $high * (floor(f / 8) % 2)
    let l4 = $high * (floor(f / 16) % 2)
    let l5 = $high * (floor(f / 32) % 2)
    let m0 = $high * (floor(c / 1) % 2)
    let m1 = $high * (floor(c / 2) % 2)
    let m2 = $high * (floor(c / 4) % 2)
    alter vf0 dc = $&l0
    alter vf1 dc = $&l1
    alter vf2 dc = $&l2
    alter vf3 dc = $&l3
    alter vf4 dc = $&l4
    alter vf5 dc = $&l5
    alter vt0 dc = $&m0
    alter vt1 dc = $&m1
    alter vt2 dc = $&m2
    op
    ac dec 100 20k 500k
    wrdata tuning_c{$ctrim}_f{$ftrim}.txt mag(v(out)) real(v(out)) imag(v(out))
  end
end
.endc
.end
