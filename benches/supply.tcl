puts "env:"
foreach k [lsort [array names env SIGNOFF*]] { puts "$k=$env($k)" }
puts [exec ls -la $env(SIGNOFF_DIR)]
puts [exec cat $env(SIGNOFF_HEADER)]
puts [exec head -5 $env(SIGNOFF_NETLIST)]
puts [pwd]
exit 1
