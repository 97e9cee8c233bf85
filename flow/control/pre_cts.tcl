delete_clock [all_clocks]
