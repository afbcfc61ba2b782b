* loop gain from Middlebrook's double injection
.control
* LOOP GAIN
* tv is -v(return)/v(inject) from the voltage run. iv is i(vinj) from the
* current run, with Vinj from the returning node to the injected node and Iinj
* driving 1 A into the injected node. iv then flows from the returning side
* into the injected node and 1 + iv into the forward side, so the current
* ratio is -iv/(1 + iv).
define loop_gain(tv, iv) (tv*(-iv/(1 + iv)) - 1)/(tv - iv/(1 + iv) + 2)
.endc
