Budlin noise figure penalty of the auxiliary pair, quad frozen (estimate)
.include ../spice/budlin.spice
.include openrig.spice

.param dsen=1 trim2=1 trim1=0 trim0=0

* one floating differential source, 50 ohm per side
vin rfpe rfne dc 0 ac 1
vrgate rgate vbaux 0

.control
set num_threads=1
tran 10p 40n 0 5p
meas tran lohigh max v(qpl) from=30n to=40n
meas tran lolow min v(qpl) from=30n to=40n
alter vqp dc=$&lohigh
alter vqn dc=$&lolow

noise v(xdut.op,xdut.on) vin lin 1 1.01g 1.01g
set onplot = $curplot
alter vdsen dc=0
noise v(xdut.op,xdut.on) vin lin 1 1.01g 1.01g
* The estimate is read at OP/ON, ahead of the IF buffer: at 1.01 GHz the
* OP/ON pole attenuates the RF-frequency signal and every source ahead of
* the buffer by more than 20 dB against the 10 MHz IF, so read after the buffer
* its own noise would count that much too heavily. The penalty is the ratio
* of the input-referred noise voltages, aux on over off, with the source's
* 100 ohm and the kit's poly resistors noisy.
let penalty = 20*log10({$onplot}.inoise_spectrum/inoise_spectrum)
let output_ratio = 20*log10({$onplot}.onoise_spectrum/onoise_spectrum)
let gain_ratio = output_ratio - penalty
echo "output_noise_ratio_db = $&output_ratio"
echo "gain_ratio_db = $&gain_ratio"
echo "nf_penalty_db = $&penalty"
.endc
.end
