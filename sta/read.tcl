# Liberty read check

# collect the library list
if {![info exists ::env(WORSTARC_LIBS)]} {
  puts "Error: WORSTARC_LIBS is not set"
  exit 1
}
set libraries [regexp -all -inline {\S+} $::env(WORSTARC_LIBS)]
if {[llength $libraries] == 0} {
  puts "Error: WORSTARC_LIBS names no Liberty file"
  exit 1
}

# Read each library in turn. Paths are not echoed, so a file name can never
# look like a warning to the log scan.
set count 0
foreach library $libraries {
  incr count
  puts "reading library $count"
  read_liberty $library
}

puts "read $count libraries"
