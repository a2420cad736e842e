# Test input of tests/make_targets.tcl: response builds the schematics only
netlists: build/xschem/ashen_case_leaf.spice build/lvs/ashen_case.spice

build/xschem/%.spice build/lvs/%.spice:
	touch $@

response: netlists
	signoff sim make_targets.toml response --corner tt
