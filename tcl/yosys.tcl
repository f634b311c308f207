# jaggedpin's Yosys commands (yosys -c): procs with keyed arguments, sourced and called.

namespace eval jaggedpin {

# -key value pairs of args into the array named by $var; an unknown or missing key is an error.
proc keyed { cmd arglist names var } {
  upvar $var keys
  foreach {k v} $arglist {
    if { [lsearch -exact $names $k] < 0 } { error "$cmd: unknown argument $k (known: $names)" }
    set keys($k) $v
  }
  foreach k $names {
    if { ![info exists keys($k)] } { error "$cmd: missing $k" }
  }
}

# Map a design onto one Liberty library and write it: its registers with dfflibmap onto the
# library's flops, the rest with abc (abc needs a buffer cell in the library); abc leaves out the
# cells in -dont_use (a list, may be empty).  dfflibmap on a design with no register maps nothing,
# flops in the library or not; on a register the library cannot hold it stops with an error
# ("cannot be legalized") and Yosys exits 1.
#   map_design -design file.v -top module -liberty file.lib -dont_use {cells} -netlist out.v
proc map_design { args } {
  keyed "jaggedpin::map_design" $args {-design -top -liberty -dont_use -netlist} keys
  yosys read_verilog $keys(-design)
  yosys synth -flatten -top $keys(-top)
  yosys dfflibmap -liberty $keys(-liberty)
  set avoid {}
  foreach cell $keys(-dont_use) { lappend avoid -dont_use $cell }
  yosys abc -liberty $keys(-liberty) {*}$avoid
  yosys opt_clean
  yosys stat -liberty $keys(-liberty)
  yosys write_verilog -noattr $keys(-netlist)
}

}
