# Route markers in a routed database

read_db $::env(FLOW_ODB)
set block [ord::get_db_block]
set category [$block findMarkerCategory DRC]
if {$category eq "NULL" || $category eq ""} {
    set count 0
} else {
    set count [$category getMarkerCount]
}
puts "route_markers = $count"
