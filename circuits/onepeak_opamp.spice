* onepeak cancellation-loop op-amp
.subckt onepeak_opamp vcc gnd inp inn out ibias

* bias, 20 uA sunk by the bias cell
xmbias ibias ibias vcc vcc sg13_hv_pmos w=20u l=2u ng=2
xmtail tail ibias vcc vcc sg13_hv_pmos w=10u l=2u ng=1

* input pair, 120 um2 a side for offset
xminp first inp tail vcc sg13_hv_pmos w=40u l=3u ng=4
xminn mirror inn tail vcc sg13_hv_pmos w=40u l=3u ng=4

* mirror load
* The rppd degeneration cuts the NMOS share of the offset, since hv NMOS match poorly.
xmload_inn mirror mirror sload_inn gnd sg13_hv_nmos w=8u l=4u ng=1
xmload_inp first mirror sload_inp gnd sg13_hv_nmos w=8u l=4u ng=1
xrload_inn sload_inn gnd gnd rppd w=1u l=300u
xrload_inp sload_inp gnd gnd rppd w=1u l=300u

* output stage
xmdrive out first gnd gnd sg13_hv_nmos w=20u l=1u ng=2
xmsource out ibias vcc vcc sg13_hv_pmos w=100u l=2u ng=10
* output load, 50 kohm, DC gain 97 to 81 dB
* With the full gain the operating point of the whole circuit at some corners
* and samples would not converge: Q1 and Qrep, self-heated, sit inside the
* cancellation loop.
xrload_out out gnd gnd rppd w=1u l=192u

* Miller compensation, rppd in series nulls the right-half-plane zero
xrzero first zero gnd rppd w=1u l=8u
* 5.1 pF makes up for the sink's lower transconductance, so the cancellation
* loop crosses over no lower than with 6.2 pF and the earlier sink.
xccomp zero out cap_cmim w=58u l=58u
.ends onepeak_opamp
