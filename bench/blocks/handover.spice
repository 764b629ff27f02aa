Hand-over of the cascode gate from VDDL to the replica stack

.include $ROOT/analog/ndac_array.spice

* regulated supply vf held at its typical level
Vf vf 0 2.7
Vddl vddl 0 {vddl}

* I_t swept into the n-DAC at n = 15, fold output held where M3's drain sits
Iit 0 it 1u
Rn0 vddl n0 1k
Rn1 vddl n1 1k
Rn2 vddl n2 1k
Rn3 vddl n3 1k
Vy y 0 1.5
Xnd it n0 n1 n2 n3 y vref vf vddl 0 ndac_array

.control
set num_threads=1
dc Iit 0 1.2u 0.005u

* release point as a fraction of the nominal 1 uA, and the VDDL current at 1 uA
let half = v(vddl)[0]/2
meas dc i_release when v(xnd.wb)=$&half rise=1
meas dc i_vddl find i(vddl) at=1u
let release_ratio = i_release/1u
let vddl_na = -i_vddl*1e9
print release_ratio vddl_na
.endc
.end
