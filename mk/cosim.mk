# Controller library for d_cosim

.PHONY: cosim
cosim: build/cosim/ctrl_cosim.so

# Decks load the result as $ROOT/build/cosim/ctrl_cosim.so
build/cosim/ctrl_cosim.so: tb/ctrl_cosim.v rtl/sisbar_ctrl.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../tb/ctrl_cosim.v ../../rtl/sisbar_ctrl.sv
	test -f $@
