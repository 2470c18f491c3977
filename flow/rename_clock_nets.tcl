# The tree builder names its buffers and nets after the clock port, so they
# carry the bare brackets of pins_in[1]. The flow's SPEF escapes them and
# OpenSTA then fails to match those nets, which drops their parasitics. Rename
# them with underscores; port nets and names that synthesis escaped stay.
proc plain_name { name } {
  if { [string first "\\" $name] >= 0 } {
    return $name
  }
  return [string map {[ _ ] _} $name]
}

set block [ord::get_db_block]

foreach net [$block getNets] {
  if { [llength [$net getBTerms]] > 0 } {
    continue
  }
  set name [$net getName]
  set plain [plain_name $name]
  if { $plain ne $name } {
    $net rename $plain
  }
}

foreach inst [$block getInsts] {
  set name [$inst getName]
  set plain [plain_name $name]
  if { $plain ne $name } {
    $inst rename $plain
  }
}
