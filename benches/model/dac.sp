* SAR DAC bit weights at the top plates for the model

* supply and references, each with an AC switch for the weight runs
.param acp=1 acn=0 acm=0
vsup vdd 0 {vdd}
vvrp vrp 0 dc {0.9+vr/2} ac {acp}
vvrn vrn 0 dc {0.9-vr/2} ac {acn}
vvcm vcm 0 dc 0.9 ac {acm}
ibc vdd ibc 100n

* SAR conversion state: top plates released, references selected by b
vph1 ph1 0 0
vph1d ph1d 0 0
vph2 ph2 0 0
vpre pre 0 0
vsmp smp 0 0
vsel sel 0 {vdd}
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xdac vdd 0 vcm vcm vrp vrn vcm topp topn ph1 ph1d pre smp b7 b6 b5 b4 b3 b2 b1 b0 sardac
xcmp vdd 0 vcm vcm topp topn sel ph1 ph2 ibc d db comparator

* Bleed the floating top plates to VCM far below the measuring frequency
rbp topp vcm 1T
rbn topn vcm 1T

.control
set num_threads=1
let wp = vector(8)
let wn = vector(8)

* Take each bit's weight as the change of the top plates when that bit alone moves from VRN to VRP
op
let vs = v(vdd)
set vsupply = "$&vs"
ac lin 1 10k 10k
let basep = real(v(topp))
let basen = real(v(topn))
let i = 0
while i < 8
  alter vb$&i dc = $vsupply
  ac lin 1 10k 10k
  let wp[i] = real(v(topp)) - ac1.basep
  let wn[i] = ac1.basen - real(v(topn))
    alter vb$&i dc = 0
  let i = i + 1
end

* Take the share of the sampled residue that reaches the top plates
* With every bit low, each side's bits and dummy all sit on one reference, so moving both references moves every
* bottom plate. VCM stays still, because it never carries the residue.
alterparam acn = 1
reset
ac lin 1 10k 10k
let gainp = real(v(topp))
let gainn = real(v(topn))

let i = 0
while i < 8
  let p = wp[i]
  let n = wn[i]
  echo "dac_weight_p_$&i = $&p"
  echo "dac_weight_n_$&i = $&n"
  let i = i + 1
end
echo "dac_gain_p = $&gainp"
echo "dac_gain_n = $&gainn"
.endc
.end
