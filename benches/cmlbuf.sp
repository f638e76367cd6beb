* CML buffer bench
.include ../circuits/bias.spice
.include ../circuits/cmlbuf.spice

.param fin=2.4g
.param period={1/fin}
.param iring=0.6m
.param edge={0.15/fin}

Vvdd vdd 0 {vdd}

* bias block, with iref_pre standing in for the 50 uA share of iref_buf
xbias dummy_ring dummy_buf iref dummy_cp dummy_vtoi vdd 0 bias
xn_dummy1 dummy_ring dummy_ring 0 0 sg13_hv_nmos w=4u l=1u
xn_dummy2 dummy_buf dummy_buf 0 0 sg13_hv_nmos w=8u l=1u
xn_dummy3 dummy_cp dummy_cp 0 0 sg13_hv_nmos w=1u l=1u
xn_dummy4 dummy_vtoi dummy_vtoi 0 0 sg13_hv_nmos w=2u l=1u

* model the ring stage as 600 ohm loads switched by the stage current
rring_p vdd inp 600
rring_n vdd inn 600
cring_p inp 0 20f
cring_n inn 0 20f
iring_p inp 0 pulse(0 {iring} 0 {edge} {edge} {period/2-edge} {period})
iring_n inn 0 pulse({iring} 0 0 {edge} {edge} {period/2-edge} {period})

* load each output with a 30 fF serializer input
vsense_dut vdd vdd_dut 0
xdut inp inn outp outn iref vdd_dut 0 cmlbuf
cload_p outp 0 30f
cload_n outn 0 30f

.options noopiter

.control
set num_threads=1
set wr_singlescale
tran 4p 12n 0 4p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
echo "cmlbuf bench, fin 2.4 GHz"
meas tran in_rise when vin=0 rise=20
meas tran out_rise when vout=0 rise=20
meas tran out_next when vout=0 rise=21
let t0 = out_rise
meas tran out_fall when vout=0 fall=1 td=$&t0
meas tran outp_max max v(outp) from=8n to=12n
meas tran outp_min min v(outp) from=8n to=12n
meas tran outn_max max v(outn) from=8n to=12n
meas tran outn_min min v(outn) from=8n to=12n
meas tran idut avg i(vsense_dut) from=8n to=12n
let swing_p = outp_max - outp_min
let swing_n = outn_max - outn_min
let period_out = out_next - out_rise
let duty = 100 * (out_fall - out_rise) / period_out
let delay = out_rise - in_rise
let buffer_ma = 1000 * idut
print swing_p swing_n duty delay period_out buffer_ma
.endc
.end
