# design
foreach library $env(VESTAT_LIBERTY) {
  read_liberty $library
}
read_verilog $env(VESTAT_NETLIST)
link_design $env(VESTAT_TOP)

# stop on a cell the libraries lack, since sta times around its black box and its paths vanish
set missing {}
foreach instance [get_cells *] {
  if {[$instance liberty_cell] eq "NULL"} {
    lappend missing "[get_full_name $instance] ([get_property $instance ref_name])"
  }
}
if {$missing ne {}} {
  error "the libraries lack the cells of [join $missing {, }]"
}
read_sdc $env(VESTAT_SDC)

# statistical mode
source [file join [file dirname [info script]] pocv_mode.tcl]
foreach clock [all_clocks] {
  puts "vestat clock [get_name $clock] [get_full_name [get_property $clock sources]]"
}

proc section {name command} {
  puts "vestat begin $name"
  uplevel 1 $command
  puts "vestat end $name"
}

set text_options {-format full_clock_expanded -fields {slew cap input_pin} -digits 3}

# clock pin of a latch endpoint with its rise and fall slews
# the latch's setup refers to its closing edge, which the path report does not show
proc closing_clock {path_end} {
  if {![$path_end is_latch_check]} {
    return {}
  }
  set pin [get_property $path_end endpoint_clock_pin]
  return [list [get_full_name $pin] [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]]
}

# pins and edges of one path
# copy them out of the path end at once, since write_path_spice deletes the path ends of an earlier search
proc path_pins {path_end} {
  set edges {}
  foreach point [get_property $path_end points] {
    dict set edges [get_full_name [$point pin]] [$point edge]
  }
  set pins {}
  foreach pin [lreverse [[$path_end path] pins]] {
    set name [get_full_name $pin]
    lappend pins [list $name [expr {[dict exists $edges $name] ? [dict get $edges $name] : "-"}]]
  }
  return $pins
}

# every pin with its edge, and report_dcalc of each cell arc
proc path_details {index pins} {
  set arcs 0
  section pins_$index {
    foreach pin $pins { puts [join $pin] }
  }
  for {set position 1} {$position < [llength $pins]} {incr position} {
    set from [get_pins -quiet [lindex $pins [expr {$position - 1}] 0]]
    set to [get_pins -quiet [lindex $pins $position 0]]
    if {$from eq "" || $to eq "" || [$from instance] ne [$to instance]} {
      continue
    }
    section arc_${index}_$position {
      report_dcalc -from $from -to $to -max -digits 3
    }
    incr arcs
  }
  return $arcs
}

# load pins of each path net, a port with its own load, and the net's wire capacitance
# list them all, since write_path_spice writes a side load only in the first stage whose net it loads
proc path_loads {index pins} {
  set scene [sta::cmd_scene]
  section loads_$index {
    for {set position 1} {$position < [llength $pins]} {incr position} {
      set driver [lindex $pins [expr {$position - 1}] 0]
      set from [get_pins -quiet $driver]
      set to [get_pins -quiet [lindex $pins $position 0]]
      if {$from ne "" && $to ne "" && [$from instance] eq [$to instance]} {
        continue
      }
      if {$from eq "" && $to eq ""} {
        continue
      }
      set net [expr {$to ne "" ? [$to net] : [$from net]}]
      puts "wire $driver [format %.6f [expr {[$net wire_capacitance $scene max] * 1e15}]]"
      set connected [$net connected_pin_iterator]
      while {[$connected has_next]} {
        set pin [$connected next]
        if {![$pin is_load]} {
          continue
        }
        if {[$pin is_top_level_port]} {
          set load [sta::port_ext_pin_cap [get_ports [get_full_name $pin]] max]
          puts "$driver [get_full_name $pin] - - [format %.6f [expr {$load * 1e15}]]"
        } else {
          set instance [$pin instance]
          puts "$driver [get_full_name $pin] [get_full_name $instance] [get_property $instance ref_name]"
        }
      }
      $connected finish
    }
  }
}

# the rise and fall slews of the path's first pin when it is a port
proc port_slews {path_end} {
  set pin [lindex [[$path_end path] pins] end]
  if {![$pin is_top_level_port]} {
    return {}
  }
  return [list [get_full_name $pin] [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]]
}

# whether two successive pins of a path share an instance
proc crosses_cell {pins} {
  for {set position 1} {$position < [llength $pins]} {incr position} {
    set from [get_pins -quiet [lindex $pins [expr {$position - 1}] 0]]
    set to [get_pins -quiet [lindex $pins $position 0]]
    if {$from ne "" && $to ne "" && [$from instance] eq [$to instance]} {
      return 1
    }
  }
  return 0
}

# the latch data pin before the first pin with an edge, on a path that starts with time the latch borrowed
proc borrowing_pin {pins} {
  set first [lsearch -exact -index 1 -not $pins -]
  if {$first < 1} {
    return {}
  }
  set name [lindex $pins [expr {$first - 1}] 0]
  if {[get_property [get_pins $name] is_clock]} {
    return {}
  }
  return $name
}

# the edges of a latch data pin whose arcs give the latch output's edge, read from report_dcalc of the arcs, since
# a -through on the data pin also finds the path of the other edge
proc latch_data_edges {pin output} {
  lassign $output name edge
  sta::redirect_string_begin
  report_dcalc -from [get_pins $pin] -to [get_pins $name] -max -digits 3
  set text [sta::redirect_string_end]
  set edges {}
  foreach {line from to} [regexp -all -inline -line {^\S+ ([\^v]) -> \S+ ([\^v])$} $text] {
    if {$to eq $edge} {
      lappend edges [edge_word $from]
    }
  }
  return [lsort -unique $edges]
}

# the arguments that name a path's pins after a latch data pin
proc following_arguments {pins} {
  set first [lsearch -exact -index 1 -not $pins -]
  set arguments {}
  foreach pin [lrange $pins $first end-1] {
    lassign $pin name edge
    lappend arguments -[edge_word $edge]_through $name
  }
  lassign [lindex $pins end] name edge
  lappend arguments -[edge_word $edge]_to $name
  return $arguments
}

# report_dcalc of the setup arc from a latch endpoint's clock pin to its data pin
proc check_arc {name closing endpoint} {
  if {$closing eq {}} {
    return
  }
  section $name {
    report_dcalc -from [get_pins [lindex $closing 0]] -to [get_pins $endpoint] -max -digits 3
  }
}

# the arguments that name the path's exact pins, from the first data pin on
proc exact_arguments {pins} {
  set first [lsearch -exact -index 1 -not $pins -]
  lassign [lindex $pins $first] name edge
  if {$first == 0} {
    set arguments [list -[edge_word $edge]_from $name]
  } else {
    set arguments [list -from [lindex $pins [expr {$first - 1}] 0] -[edge_word $edge]_through $name]
  }
  foreach pin [lrange $pins [expr {$first + 1}] end-1] {
    lassign $pin name edge
    lappend arguments -[edge_word $edge]_through $name
  }
  lassign [lindex $pins end] name edge
  lappend arguments -[edge_word $edge]_to $name
  return $arguments
}

proc edge_word {edge} {
  switch -- $edge {
    ^ { return rise }
    v { return fall }
    default { error "edge $edge is neither ^ nor v" }
  }
}

switch -- $env(VESTAT_POCV_MODE) {
  scalar {
    # worst paths, asking for more until the count of paths that cross a cell is met, since a path that crosses
    # none is listed and not simulated
    set wanted $env(VESTAT_COUNT)
    set asked $wanted
    while 1 {
      set choice [list -path_delay max -group_path_count $asked \
                    -endpoint_path_count $env(VESTAT_ENDPOINT_COUNT) -unique_paths_to_endpoint -sort_by_slack]
      set path_ends [find_timing_paths {*}$choice]
      set crossing 0
      set counted 0
      foreach path_end $path_ends {
        incr counted
        incr crossing [crosses_cell [path_pins $path_end]]
        if {$crossing == $wanted} {
          break
        }
      }
      if {$crossing == $wanted || [llength $path_ends] < $asked} {
        break
      }
      set asked [expr {$asked + $wanted - $crossing}]
    }
    set counted [expr {max($counted, 1)}]
    set choice [list -path_delay max -group_path_count $counted \
                  -endpoint_path_count $env(VESTAT_ENDPOINT_COUNT) -unique_paths_to_endpoint -sort_by_slack]
    section paths_json { report_checks {*}$choice -format json }
    section paths_text { report_checks {*}$choice {*}$text_options }

    set paths [lmap path_end [lrange [find_timing_paths {*}$choice] 0 [expr {$counted - 1}]] {
      list [path_pins $path_end] [closing_clock $path_end] [port_slews $path_end]
    }]

    # stop before any deck on a port that starts a simulated path with no slew, since the deck's source needs a ramp
    set flat 0
    set index 0
    foreach path $paths {
      incr index
      set slews [lindex $path 2]
      if {$slews ne {} && [crosses_cell [lindex $path 0]] && ([lindex $slews 1] == 0 || [lindex $slews 2] == 0)} {
        puts "vestat zero_slew $index [join $slews]"
        incr flat
      }
    }
    if {$flat} {
      set paths {}
    }

    set index 0
    foreach path $paths {
      lassign $path pins closing
      incr index
      # a path that starts with borrowed time continues the worst path into the latch's data pin on its edge
      set latch_pin [borrowing_pin $pins]
      if {$latch_pin ne {}} {
        set following [following_arguments $pins]
        set edges [latch_data_edges $latch_pin [lindex $pins [lsearch -exact -index 1 -not $pins -]]]
        puts "vestat borrowed $index $latch_pin $edges"
        if {[llength $edges] != 1} {
          continue
        }
        set lending_choice [list -path_delay max -${edges}_to $latch_pin]
        section lending_json_$index { report_checks {*}$lending_choice -format json }
        section lending_text_$index { report_checks {*}$lending_choice {*}$text_options }
        set lending_end [lindex [find_timing_paths {*}$lending_choice] 0]
        set lending [path_pins $lending_end]
        set lending_closing [closing_clock $lending_end]
        if {$lending_closing ne {}} {
          puts "vestat lending_closing $index $lending_closing"
        }
        check_arc lending_check_$index $lending_closing $latch_pin
        puts "vestat lending_args $index [exact_arguments $lending]"
        set start [lsearch -exact -index 1 -not $pins -]
        set pins [concat $lending [lrange $pins $start end]]
        set arguments [list -${edges}_through $latch_pin {*}$following]
      } else {
        set arguments [exact_arguments $pins]
      }

      set arcs [path_details $index $pins]
      path_loads $index $pins
      if {$closing ne {}} {
        puts "vestat closing_clock $index $closing"
      }
      check_arc check_$index $closing [lindex $pins end 0]
      puts "vestat path_args $index $arguments"

      # vestat writes the deck of a continuation itself, since write_path_spice stops sta on it
      if {$latch_pin ne {}} {
        continue
      }

      # skip a path that crosses no cell, since write_path_spice crashes on one
      if {$arcs == 0} {
        continue
      }

      # skip a path that its own pins do not name, such as one that starts with time a latch borrowed,
      # since write_path_spice stops sta on it
      set found [llength [find_timing_paths -path_delay max {*}$arguments]]
      if {$found != 1} {
        puts "vestat spice_skipped $index $found"
        continue
      }

      # write_path_spice appends the path's number within its arguments, always 1 here
      write_path_spice -path_args $arguments -spice_file [file join $env(VESTAT_FOLDER) spice_$index] \
        -lib_subckt_file $env(VESTAT_CELLS_NETLIST) -model_file $env(VESTAT_MODELS) \
        -power VDD -ground VSS -simulator ngspice
    }
  }
  normal {
    # the scalar paths' exact pins
    foreach {index arguments} $env(VESTAT_PATHS) {
      section path_$index { report_checks -path_delay max {*}$arguments {*}$text_options }
      set path_ends [find_timing_paths -path_delay max {*}$arguments]
      puts "vestat path_count $index [llength $path_ends]"
      if {[llength $path_ends] == 1} {
        path_details $index [path_pins [lindex $path_ends 0]]
      }
    }

    # the lending paths of the continuations
    foreach {index arguments} $env(VESTAT_LENDING) {
      section lending_$index { report_checks -path_delay max {*}$arguments {*}$text_options }
      puts "vestat lending_count $index [llength [find_timing_paths -path_delay max {*}$arguments]]"
    }
  }
}
