* the logic's searched code onto the tuning mux, left out where a deck drives it
adacsearch [d_search_sel d_s33 d_s32 d_s31 d_s30 d_s43 d_s42 d_s41 d_s40 d_code_valid]
+ [search_sel s33 s32 s31 s30 s43 s42 s41 s40 code_valid] dac_rail
