set sizes(fix_w) 27.67
set sizes(fix_l) {19.0 9}
