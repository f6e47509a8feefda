Wake held up by the input common mode
=====================================

In the first whole-core wake run at ss_cold the output took 215.8 ns to come
within 1 dB of its final value, against 200 ns. The driver input common mode
(vincm) came from a 20 uA branch, which had to charge the 2.4 pF of the two
input coupling capacitors through the bias resistors. vincm took about 200 ns
to reach its level, and until then the input pairs carried no tail current,
so every driver output sat near vdd. The replica node of the output stage also
floated up to about 1.16 V in power-down, so vref started high and fell slowly
through its 20 kohm filter.

The vincm branch now carries 100 uA through a wider input replica over a
res_high_po drop, and the replica node (irep) is pulled to vssp in
power-down. The wake run at ss_cold then reads 172.4 ns. The same change set
vincm to 1.23 V at tt, the level the driver's headroom calls for.
