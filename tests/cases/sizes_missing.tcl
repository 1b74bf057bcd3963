set sizes(fix_w) 27.67
set sizes(fix_l) 20
