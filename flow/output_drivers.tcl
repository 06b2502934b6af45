# The footer and the clamps get the slow edges of buf_1, because a fast edge on
# their gates couples more than the 1 mA that vmid may carry into it. The two
# drivers are kept from resizing and buffering, although their loads lie beyond
# the range that buf_1 is characterised for.
foreach port {core_en clamp} {
    insert_buffer -buffer_cell sky130_fd_sc_hd__buf_1 -net [get_nets $port] \
        -buffer_name ${port}_driver -net_name ${port}_q
    set_dont_touch [get_nets $port]
    set_dont_touch [get_cells ${port}_driver]
}
