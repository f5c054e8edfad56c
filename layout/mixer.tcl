source [file join [file dirname [info script]] common.tcl]

block_begin mixer

# turn-round mirrors, the nmos pair as abba and xmp2 split about xmp1
mos xmi_1 n 4 6 1 ib ib vss
mos xmn_1 n 4 6 1 pb ib vss
mos xmn_2 n 4 6 1 pb ib vss 1
mos xmi_2 n 4 6 1 ib ib vss 1
mos xmp2_1 p 2 8 12 rep pb vdd
mos xmp1 p 2 8 2 pb pb vdd
mos xmp2_2 p 2 8 12 rep pb vdd 1
cap xcb 20 20 vb vss

# loads and if filters of both halves
res xrlip 2.85 5.75 vdd mix_ip
res xrlin 2.85 5.75 vdd mix_in
res xrlqp 2.85 5.75 vdd mix_qp
res xrlqn 2.85 5.75 vdd mix_qn
foreach part {1 2} {
    cap xcfip$part 30 17 mix_ip vss
    cap xcfin$part 30 17 mix_in vss
    cap xcfqp$part 30 17 mix_qp vss
    cap xcfqn$part 30 17 mix_qn vss
}

# rf coupling, mirrored about the point where rf is fed in
res xrgi 0.35 12 vb gi
cap xcci 22 22 rf gi
cap xccq 22 22 rf gq
res xrgq 0.35 12 vb gq

# gate bias replica beside the array it copies
res xrb 0.35 2 rep vb
mos xsr2 n 0.25 0.84 6 nr2 vdd vss
mos xsr1 n 0.25 0.84 6 nr1 vdd nr2
mos xmr n 0.25 0.7 12 rep rep nr1

# common-centroid array of the rf and bias devices, each in two halves of 15
# fingers, i and q interleaved so that both halves share the centre
set array {
    xmai mix_in gi sai
    xmaq mix_qn gq saq
    xmbi mix_ip gi sbi
    xmbq mix_qp gq sbq
    xmab mix_ip vb sai
    xmabq mix_qp vb saq
    xmbb mix_in vb sbi
    xmbbq mix_qn vb sbq
}
set halves {}
foreach {name drain gate source} $array {
    mos ${name}_1 n 0.25 0.7 15 $drain $gate $source
    set halves [linsert $halves 0 [list mos ${name}_2 n 0.25 0.7 15 $drain $gate $source]]
}
foreach device $halves {{*}$device}

# lo switches towards the buffer, i and q stacks interleaved; every phase drives
# one upper and one lower switch
mos xsa1 n 0.15 4 4 sai lo0 nai1
mos xsa2 n 0.15 4 4 nai1 lo90 vss
mos xsqa1 n 0.15 4 4 saq lo45 naq1
mos xsqa2 n 0.15 4 4 naq1 lo135 vss
mos xsb1 n 0.15 4 4 sbi lo90 nbi1
mos xsb2 n 0.15 4 4 nbi1 lo180 vss
mos xsqb1 n 0.15 4 4 sbq lo135 nbq1
mos xsqb2 n 0.15 4 4 nbq1 lo225 vss
mos xsa3 n 0.15 4 4 sai lo180 nai2
mos xsa4 n 0.15 4 4 nai2 lo270 vss
mos xsqa3 n 0.15 4 4 saq lo225 naq2
mos xsqa4 n 0.15 4 4 naq2 lo315 vss
mos xsb3 n 0.15 4 4 sbi lo270 nbi2
mos xsb4 n 0.15 4 4 nbi2 lo0 vss
mos xsqb3 n 0.15 4 4 sbq lo315 nbq2
mos xsqb4 n 0.15 4 4 nbq2 lo45 vss

set phases {0 45 90 135 180 225 270 315}
set lo [lmap phase $phases {set phase lo$phase}]
set ports {=}
foreach net $lo {lappend ports - $net - =}
lappend ports - - rf - mix_ip mix_in mix_qp mix_qn ib
set edges {}
foreach net $lo {dict set edges $net right}

# rf feed on the empty track under rf, up to rf halfway between the two top plates
set draw_feed {
    set rf $block_tracks(mixer,rf)
    set feed [expr {$rf - $track_pitch}]
    lassign $block_tracks(mixer,rf,span) first last
    set middle [on_grid [expr {($first + $last) / 2.0}]]
    rect metal4 0 $feed [expr {$middle + 0.2}] [expr {$feed + $track_height}]
    via34 $middle [expr {$feed + $track_height / 2.0}]
    via34 $middle [expr {$rf + $track_height / 2.0}]
    rect metal3 [expr {$middle - 0.2}] $feed [expr {$middle + 0.2}] [expr {$rf + $track_height}]
    set block_tracks(mixer,rf_feed) $feed
}

set ends {@xmai_1 @xmai_2}
block_end mixer $ports $edges [list [concat = gi gq $ends] [concat vb $ends] \
    [concat = sai sbi saq sbq $ends] $lo] $draw_feed
