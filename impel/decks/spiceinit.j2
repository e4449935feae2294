* IMPEL run folder settings
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set noaskquit
set nomoremode
