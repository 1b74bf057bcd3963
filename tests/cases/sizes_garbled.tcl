set sizes(src_w) 29.675
set sizes(src_l) {19.0 9}
