# Test input of tests/make_targets.tcl: not a makefile
response: netlists
signoff sim make_targets.toml response --corner tt
	ifeq (
