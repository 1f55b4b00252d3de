# switch on-resistance sweep at the two corners that size the switches
.PHONY: switches
switches:
	signoff sim signoff/halis.toml switches --corner ss_cold --at vdd=1.625 --out build/signoff/switches.ss_cold
	signoff sim signoff/halis.toml switches --corner ff_hot --out build/signoff/switches.ff_hot
