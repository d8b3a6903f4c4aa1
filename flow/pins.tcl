# ports face the neighbouring blocks on one edge
set_io_pin_constraint -region left:60-80 -pin_names {rst gate hit_n awake late stop done_hold done_watch arm assist en start_hold start_watch stop_set_n ready}
