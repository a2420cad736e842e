# Test input of tests/make_targets.tcl: response builds the schematics and the layout
netlists: build/xschem/ashen_case_leaf.spice build/lvs/ashen_case.spice

build/xschem/%.spice build/lvs/%.spice:
	touch $@

build/layout/ashen_case.gds:
	touch $@

response: netlists build/layout/ashen_case.gds
	signoff sim make_targets.toml response --corner tt
