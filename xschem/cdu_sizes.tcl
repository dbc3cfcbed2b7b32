set wb 4u; set lb 2u; set wbh 2u
set wpb 5u; set lpb 2u
set wrcl 0.5u; set lrcl 96u
set wcp 2u; set lcp 0.5u
set wtail 1.6u; set wpair 8u; set lpair 2u
set wsrcb 7u; set lsrcb 4u; set wsrc 3.5u
set wfc 4u; set lfc 0.5u
set wld 4u; set lld 4u
set wf 16u; set lf 0.15u
set wib 14u; set wibr 18u; set wfr 16u
set ws 16u; set ls 0.2u; set wcopy 8u
set wdr 0.7u; set wsr 12u; set lsr 0.13u
set wca 7.3u; set wcb 22u; set wcbr 26u; set wcx 26u
set wk 16u; set lk 0.5u
set wnc 16u; set lnc 0.5u
set wnm 8u; set lnm 0.5u
set wbnc 4u; set lbnx 2u
set wsw 1u; set weq 4u
set wrz 0.5u; set lrzt 40u; set lrzb 49u
set wpz 4u; set lpz 2u
set wzb 12u; set wzs 4u; set lzs 0.5u
set wccz 24u; set wclz 10u
set wccl 18u
