* lco: the drawn core of TEXLO (level, .included by the decks; never listed): the
* complementary cross-coupled core with its NMOS tail, the tank (trim array and
* varactors) and the coil model between the tank nodes. Two 0 V meters carry the tank
* array's current (benches read the array's loss and reactive power at full swing from them).
* Ports: vdd18 vss ib_core vctrl vg va fc9 fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0 tankp tankn
.subckt lco vdd18 vss ib_core vctrl vg va fc9 fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0 tankp tankn
Xcore vdd18 vss ib_core tankp tankn core
Vmtp tankp tap 0
Vmtn tankn tan 0
Xtank vdd18 vss tap tan vctrl vg va fc9 fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0 tank
Xcoil tankp tankn coil
.ends lco
