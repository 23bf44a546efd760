Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1

* REFERENCE FROM VDD
Iref vdd iref 10u
Rref vdd iref 10meg
Cref vdd iref 100f

* DIGITAL INPUTS, 500 OHM AND 100 PS EDGES
Vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+100p} 0 {tpdon} 0 {tpdon+100p} {vdd})
Rpd pd_src pd 500
Vrec rec_src 0 pwl(0 0 {trec} 0 {trec+100p} {vdd} {trec+10n} {vdd} {trec+10.1n} 0)
Rrec rec_src rec 500
Ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd} {tenoff} {vdd} {tenoff+100p} 0)
Ren en_src en 500
Vsload sload_src 0 pwl(0 0 {tload-5n} 0 {tload-4.9n} {vdd} {tload+5n} {vdd} {tload+5.1n} 0)
Rsload sload_src sload 500
Vsclk sclk_src 0 pulse(0 {vdd} {tload} 100p 100p 4.9n 10n 19)
Rsclk sclk_src sclk 500

* SPAD AND READ-OUT LOAD
xspad in 0 spad tphoton={tph}
Csdo sdo 0 10f

