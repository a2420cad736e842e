# Test input of tests/make_targets.tcl: the configuration named is not there
response:
	signoff sim make_targets_absent.toml response --corner tt
