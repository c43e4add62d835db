yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set rtl [file join $root rtl sar_logic.sv]
set netlist [file join $root build sar_logic.json]

# Arguments after "--" are the RTL source, the JSON netlist or an output folder, told apart by extension.
foreach argument $argv {
    switch -glob -- $argument {
        *.sv - *.v { set rtl [file normalize $argument] }
        *.json { set netlist [file normalize $argument] }
        default { set netlist [file join [file normalize $argument] sar_logic.json] }
    }
}
set out_dir [file dirname $netlist]
set stem [file rootname $netlist]
file mkdir $out_dir

if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

# ELABORATION
read_slang $rtl --top sar_logic
hierarchy -check -top sar_logic
synth -top sar_logic -flatten

# TECHNOLOGY MAPPING
# Power-gating and probe cells are kept out. They belong to switched domains,
# and several carry a second supply pin (KAPWR, LOWLVPWR) that the logic lacks.
# dfrtn_1 is kept out as in flow/config.mk, so the SAR register is mapped as the flow maps it.
read_liberty -lib -ignore_miss_func $liberty
set avoid {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_* -dont_use sky130_fd_sc_hd__dfrtn_1}
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_1 A X

# REPORT AND NETLIST
check -assert
tee -q -o $stem.stat stat -liberty $liberty
select sar_logic
write_json -selected $netlist
write_verilog -noattr -selected $stem.v
