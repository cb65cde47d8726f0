namespace eval channel {
    variable lv_limit 1.65
    variable hv_limit 3.3
    # maximum collector-emitter voltage of npn13G2v in the kit's model card
    variable hbt_limit 2.5
    variable anode_quenched 1.9
    variable idle_tolerance 0.020
    variable detect_window 1.5e-9
    variable quench_window 8e-9
    variable mq_on 0.65
    variable mr_on 0.7
    # MR counts as fully off 0.3 V below the 0.7 V threshold of sg13_hv_nmos, which leaves
    # room for the lower threshold of the fast, hot corner before its channel charge is gone
    variable mr_off 0.4
}

# raw ngspice columns of the channel deck, by role
namespace eval channel {
    variable roles {
        anode v(anode) det v(det) busy v(busy) arm v(arm) vdd v(vdd) vddh v(vddh)
        ivdd i(vvdd) ivddh i(vvddh) detc v(xchan.detc) qg v(xchan.qg) rg v(xchan.rg)
        rm v(xchan.xresetnet.rm) vcas v(xchan.vcas) en v(xchan.en) vql v(xchan.vql)
    }
}

# DEVICE STRESS
# Every sg13_hv device of the channel, as netlisted from the leaves: gate, drain and source
# nodes (0 is VSS). Each is held to hv_limit from gate to source and from gate to drain.
namespace eval channel {
    variable hv_devices {
        xchan.xbias.xhvc             vdd                      xchan.xbias.nch          xchan.xbias.nc
        xchan.xbias.xhpd             xchan.xbias.nch          xchan.xbias.nch          vddh
        xchan.xbias.xhpo             xchan.xbias.nch          xchan.vcas               vddh
        xchan.xbias.xhd1             xchan.vcas               xchan.vcas               xchan.xbias.vc1
        xchan.xbias.xhd2             xchan.xbias.vc1          xchan.xbias.vc1          0
        xchan.xbias.xmkp             xchan.vddok              xchan.xbias.vddokb       vddh
        xchan.xbias.xmkn             xchan.vddok              xchan.xbias.vddokb       xchan.vql
        xchan.xbias.xmks             xchan.xbias.vddokb       xchan.vcas               xchan.vql
        xchan.xquench.xmv1           xchan.vql                xchan.xquench.vcg        xchan.xquench.vc2
        xchan.xquench.xmv4           xchan.vql                xchan.xquench.vc2        vddh
        xchan.xquench.xmv2           xchan.xquench.vcg        xchan.xquench.vcg        xchan.xquench.vc1
        xchan.xquench.xmv3           xchan.xquench.vc1        xchan.xquench.vc1        0
        xchan.xquench.xmk1           xchan.xquench.vcg        xchan.xquench.da         xchan.xquench.sa
        xchan.xquench.xmd1           xchan.xquench.da         xchan.xquench.da         vddh
        xchan.xquench.xmm1           xchan.xquench.da         xchan.xquench.y          vddh
        xchan.xquench.xmj1           xchan.xquench.vcg        xchan.xquench.ea         xchan.xquench.sa
        xchan.xquench.xmq1           xchan.vql                xchan.xquench.ea         xchan.xquench.yb
        xchan.xquench.xmk2           xchan.xquench.vcg        xchan.xquench.db         xchan.xquench.sb
        xchan.xquench.xmd2           xchan.xquench.db         xchan.xquench.db         vddh
        xchan.xquench.xmm2           xchan.xquench.db         xchan.xquench.yb         vddh
        xchan.xquench.xmj2           xchan.xquench.vcg        xchan.xquench.eb         xchan.xquench.sb
        xchan.xquench.xmq2           xchan.vql                xchan.xquench.eb         xchan.xquench.y
        xchan.xquench.xmn1           xchan.xquench.yb         xchan.xquench.y          xchan.vql
        xchan.xquench.xmn2           xchan.xquench.y          xchan.xquench.yb         xchan.vql
        xchan.xquench.xmf1           xchan.xquench.vddokb     xchan.xquench.yb         xchan.vql
        xchan.xquench.xmf2           xchan.vddok              xchan.xquench.y          vddh
        xchan.xquench.xme1           xchan.rg                 xchan.xquench.rgl        vddh
        xchan.xquench.xme2           xchan.rg                 xchan.xquench.rgl        xchan.vql
        xchan.xquench.xmg1           xchan.xquench.y          xchan.xquench.go         vddh
        xchan.xquench.xmg2           xchan.xquench.rgl        xchan.xquench.go         vddh
        xchan.xquench.xmg3           xchan.xquench.y          xchan.xquench.go         xchan.xquench.g1
        xchan.xquench.xmg4           xchan.xquench.rgl        xchan.xquench.g1         xchan.vql
        xchan.xquench.xmd3           xchan.xquench.go         xchan.xquench.x1         vddh
        xchan.xquench.xmd4           xchan.xquench.go         xchan.xquench.x1         xchan.vql
        xchan.xquench.xmd5           xchan.xquench.x1         xchan.qg                 vddh
        xchan.xquench.xmd6           xchan.xquench.x1         xchan.qg                 xchan.vql
        xchan.xquench.xmq            xchan.qg                 anode                    vddh
        xchan.xquench.xmz1           xchan.xquench.yb         xchan.xquench.x1         xchan.vql
        xchan.xquench.xma1           xchan.xquench.s2         xchan.xquench.s2         vddh
        xchan.xquench.xma2           xchan.xquench.s2         xchan.xquench.m1         vddh
        xchan.xquench.xma3           xchan.xquench.m1         xchan.xquench.m1         0
        xchan.xquench.xma4           xchan.xquench.m1         xchan.xquench.gq         0
        xchan.xquench.xma5           xchan.xquench.k8         xchan.xquench.gq         vddh
        xchan.xquench.xma6           xchan.xquench.gq         xchan.xquench.gq         0
        xchan.xquench.xma7           xchan.xquench.gq         xchan.vql                0
        xchan.xquench.xma8           xchan.xquench.k8         xchan.xquench.k8         vddh
        xchan.xquench.xma9           xchan.vql                xchan.vql                xchan.xquench.gq
        xchan.xquench.xma10          xchan.xquench.vddokb     xchan.xquench.rp         vddh
        xchan.xquench.xmb2           xchan.xquench.vcg        xchan.xquench.dp         xchan.xquench.vp0
        xchan.xquench.xmb3           xchan.xquench.dp         xchan.xquench.dp         vddh
        xchan.xquench.xmb4           xchan.xquench.s2         xchan.xquench.dp         vddh
        xchan.xquench.xmb5           xchan.xquench.dp         xchan.xquench.vp         vddh
        xchan.xquench.xmb6           vddh                     xchan.xquench.vp         xchan.vql
        xchan.xquench.xmb7           xchan.xquench.vddokb     xchan.xquench.vp         xchan.vql
        xchan.xquench.xmb8           xchan.xquench.vp         xchan.xquench.vddokb     vddh
        xchan.xquench.xmb9           xchan.xquench.vp         xchan.xquench.vddokb     xchan.vql
        xchan.xquench.xmb10          xchan.xquench.vddokb     xchan.vddok              vddh
        xchan.xquench.xmb11          xchan.xquench.vddokb     xchan.vddok              xchan.vql
        xchan.xresetdrv.xmu8         vddh                     xchan.xresetdrv.sp       xchan.vql
        xchan.xresetdrv.xmw1         xchan.xresetdrv.x1       xchan.xresetdrv.nw       xchan.rg
        xchan.xresetdrv.xmw2         xchan.vql                0                        xchan.xresetdrv.nw
        xchan.xresetdrv.xmv1         xchan.vql                xchan.xresetdrv.vcg      xchan.xresetdrv.vc2
        xchan.xresetdrv.xmv4         xchan.vql                xchan.xresetdrv.vc2      vddh
        xchan.xresetdrv.xmv2         xchan.xresetdrv.vcg      xchan.xresetdrv.vcg      xchan.xresetdrv.vc1
        xchan.xresetdrv.xmv3         xchan.xresetdrv.vc1      xchan.xresetdrv.vc1      0
        xchan.xresetdrv.xmk1         xchan.xresetdrv.vcg      xchan.xresetdrv.da       xchan.xresetdrv.sa
        xchan.xresetdrv.xmd1         xchan.xresetdrv.da       xchan.xresetdrv.da       vddh
        xchan.xresetdrv.xmm1         xchan.xresetdrv.da       xchan.xresetdrv.y        vddh
        xchan.xresetdrv.xmj1         xchan.xresetdrv.vcg      xchan.xresetdrv.ea       xchan.xresetdrv.sa
        xchan.xresetdrv.xmq1         xchan.vql                xchan.xresetdrv.ea       xchan.xresetdrv.yb
        xchan.xresetdrv.xmk2         xchan.xresetdrv.vcg      xchan.xresetdrv.db       xchan.xresetdrv.sb
        xchan.xresetdrv.xmd2         xchan.xresetdrv.db       xchan.xresetdrv.db       vddh
        xchan.xresetdrv.xmm2         xchan.xresetdrv.db       xchan.xresetdrv.yb       vddh
        xchan.xresetdrv.xmj2         xchan.xresetdrv.vcg      xchan.xresetdrv.eb       xchan.xresetdrv.sb
        xchan.xresetdrv.xmq2         xchan.vql                xchan.xresetdrv.eb       xchan.xresetdrv.y
        xchan.xresetdrv.xmn1         xchan.xresetdrv.yb       xchan.xresetdrv.y        xchan.vql
        xchan.xresetdrv.xmn2         xchan.xresetdrv.y        xchan.xresetdrv.yb       xchan.vql
        xchan.xresetdrv.xmf1         xchan.vddok              xchan.xresetdrv.yb       vddh
        xchan.xresetdrv.xmg1         xchan.xresetdrv.y        xchan.xresetdrv.go       vddh
        xchan.xresetdrv.xmg2         xchan.qg                 xchan.xresetdrv.go       vddh
        xchan.xresetdrv.xmg3         xchan.xresetdrv.y        xchan.xresetdrv.go       xchan.xresetdrv.g1
        xchan.xresetdrv.xmg4         xchan.qg                 xchan.xresetdrv.g1       xchan.vql
        xchan.xresetdrv.xmx1         xchan.xresetdrv.go       xchan.xresetdrv.x1       vddh
        xchan.xresetdrv.xmx2         xchan.xresetdrv.go       xchan.xresetdrv.x1       xchan.vql
        xchan.xresetdrv.xmx3         xchan.xresetdrv.x1       xchan.xresetdrv.x2       vddh
        xchan.xresetdrv.xmx4         xchan.xresetdrv.x1       xchan.xresetdrv.x2       xchan.vql
        xchan.xresetdrv.xmx5         xchan.xresetdrv.x2       xchan.rg                 vddh
        xchan.xresetdrv.xmx6         xchan.xresetdrv.x2       xchan.rg                 xchan.vql
        xchan.xresetdrv.xmz1         xchan.xresetdrv.yb       xchan.xresetdrv.x1       xchan.vql
        xchan.xresetdrv.xmz2         xchan.xresetdrv.y        xchan.xresetdrv.x2       vddh
        xchan.xresetdrv.xmy1         xchan.xresetdrv.go       xchan.xresetdrv.x3       vddh
        xchan.xresetdrv.xmy2         xchan.xresetdrv.go       xchan.xresetdrv.x3       xchan.vql
        xchan.xresetdrv.xmz3         xchan.xresetdrv.yb       xchan.xresetdrv.x3       xchan.vql
        xchan.xresetdrv.xmc1         xchan.xresetdrv.x3       xchan.rgb                vddh
        xchan.xresetdrv.xmc2         xchan.xresetdrv.x3       xchan.rgb                xchan.vql
        xchan.xresetdrv.xmc3         xchan.rg                 xchan.xresetdrv.rgs      vddh
        xchan.xresetdrv.xmc4         xchan.rg                 xchan.xresetdrv.rgs      xchan.vql
        xchan.xresetdrv.xmu1         xchan.xresetdrv.rgs      xchan.xresetdrv.sp       vddh
        xchan.xresetdrv.xmu2         xchan.vql                xchan.xresetdrv.sd       xchan.xresetdrv.sp
        xchan.xresetnet.xmr          xchan.rg                 anode                    xchan.xresetnet.rm
        xchan.xresetnet.xmd          xchan.xresetnet.rm       xchan.xresetnet.rm       0
        xchan.xresetnet.xmrd         xchan.rgb                anode                    anode
        xchan.xtia.xcore.xhv1        xchan.vcas               anode                    xchan.xtia.xs
        xchan.xtia.xcore.xhv2        xchan.vcas               anode                    xchan.xtia.xk
    }

    # LV devices that share a net with an HV device, the only places where a VDDH-domain
    # swing can reach the core, and the comparator's input pair. Each is held to lv_limit
    # between every pair of terminals.
    variable lv_devices {
        xchan.xbias.xmnc             xchan.nb                 xchan.xbias.nc           0
        xchan.xquench.xml1           xchan.xquench.set        xchan.xquench.sa         0
        xchan.xquench.xml2           xchan.xquench.rst        xchan.xquench.sb         0
        xchan.xquench.xmt1           xchan.qon                xchan.xquench.sa         0
        xchan.xquench.xmt2           xchan.xquench.c1         xchan.xquench.sb         0
        xchan.xresetdrv.xml1         xchan.xresetdrv.set      xchan.xresetdrv.sa       0
        xchan.xresetdrv.xml2         xchan.xresetdrv.rst      xchan.xresetdrv.sb       0
        xchan.xresetdrv.xmt1         xchan.ron                xchan.xresetdrv.sa       0
        xchan.xresetdrv.xmt2         xchan.xresetdrv.c1       xchan.xresetdrv.sb       0
        xchan.xresetdrv.xmu3         xchan.xresetdrv.sd       xchan.xresetdrv.sd       0
        xchan.xresetdrv.xmu4         xchan.xresetdrv.sd       xchan.xresetdrv.so       0
        xchan.xtia.xamp.xm2          xchan.xtia.xs            xchan.xtia.x1       xchan.xtia.xamp.ss
        xchan.xtia.xcore.xmib        xchan.pt                 xchan.xtia.xk      vdd
        xchan.xtia.xcore.xm3         xchan.xtia.fb            xchan.xtia.xk      0
        xchan.xtia.xcore.xmxk        xchan.en                 xchan.xtia.xs            xchan.xtia.xk
        xchan.xcmp.xm1               xchan.out                xchan.xcmp.d1            xchan.xcmp.tail
        xchan.xcmp.xm2               xchan.outref             xchan.xcmp.d2            xchan.xcmp.tail
    }

    # Every npn13G2v of the channel (the VQL reference): collector and emitter nodes, held to
    # hbt_limit
    variable hbt_devices {
        xchan.xquench.xqa1           xchan.xquench.s2         xchan.xquench.e1
        xchan.xquench.xqa2           xchan.xquench.k8         xchan.xquench.e8
        xchan.xquench.xqa3           xchan.xquench.k8         xchan.xquench.e8
    }

    # The coupling capacitor pulls OUT below VSS during an avalanche, so OUT and OUTREF are
    # held between the terminals of the devices on them (the comparator's input pair) and
    # not against the rails.
    variable lv_coupled_nodes {xchan.out xchan.outref}

    # LV nodes held to lv_limit against both VSS and VDD: every non-supply node of the LV
    # devices above but OUT and OUTREF, and the TIA and VRST nodes. Nodes that only core devices
    # drive from VDD are not saved, since they cannot leave the rails by more than an edge.
    variable lv_extra_nodes {
        xchan.xtia.xs xchan.xtia.fb xchan.xtia.xo xchan.vrst xchan.fbrep
    }
}

# every LV node held against VSS and VDD
proc channel::lv_nodes {} {
    variable lv_devices
    variable lv_extra_nodes
    variable lv_coupled_nodes
    set nodes $lv_extra_nodes
    foreach {device gate drain source} $lv_devices {
        foreach node [list $gate $drain $source] {
            if {$node ni {0 vdd vddh} && $node ni $nodes && $node ni $lv_coupled_nodes} { lappend nodes $node }
        }
    }
    return $nodes
}

# raw vectors that a channel deck writes: the roles, then every node of the stress check
proc channel::vectors {} {
    variable roles
    variable hv_devices
    variable lv_devices
    variable hbt_devices
    set vectors [dict values $roles]
    set nodes {}
    foreach {device gate drain source} [concat $hv_devices $lv_devices] {
        lappend nodes $gate $drain $source
    }
    foreach {device collector emitter} $hbt_devices {
        lappend nodes $collector $emitter
    }
    foreach node [concat $nodes [lv_nodes]] {
        if {$node ne "0" && "v($node)" ni $vectors} { lappend vectors "v($node)" }
    }
    return $vectors
}

# text of benches/lib/channel_save.spice, which the channel decks include and write
proc channel::save_text {} {
    set lines {"* channel_vectors for wrdata, written by tclsh benches/lib/channel.tcl" .control}
    set line "set channel_vectors = ("
    foreach vector [vectors] {
        if {[string length "$line $vector"] > 96} {
            lappend lines $line
            set line "+"
        }
        append line " $vector"
    }
    lappend lines "$line )" .endc
    return "[join $lines \n]\n"
}

# role names from raw columns
proc channel::derive {data} {
    variable roles
    foreach {role raw} $roles {
        if {![dict exists $data $role] && [dict exists $data $raw]} {
            dict set data $role [dict get $data $raw]
        }
    }
    return $data
}

proc channel::node_column {data node zero device} {
    if {$node eq "0"} {
        return $zero
    }
    if {![dict exists $data "v($node)"]} {
        error "channel: no column v($node) for $device"
    }
    return [dict get $data "v($node)"]
}

proc channel::peak_difference {a b} {
    set peak 0.0
    foreach x $a y $b {
        set difference [expr {abs($x - $y)}]
        if {$difference > $peak} { set peak $difference }
    }
    return $peak
}

# Peak |VGS| and |VGD| of every HV device, peak voltage between every pair of terminals
# of the interface LV devices, every LV node against VSS and VDD, and the peak |VCE| of
# every HBT. Any column that the tables name and the data lacks is an error.
proc channel::stress {data} {
    variable hv_devices
    variable lv_devices
    variable hbt_devices
    variable hv_limit
    variable lv_limit
    variable hbt_limit

    set data [derive $data]
    set time [measure::column $data time]
    set zero [lrepeat [llength $time] 0.0]
    set vdd [measure::column $data vdd]
    set violations {}

    # HV GATES
    set hv_max -inf
    set hv_worst {}
    foreach {device gate drain source} $hv_devices {
        set g [node_column $data $gate $zero $device]
        foreach {pair other} [list gate-source $source gate-drain $drain] {
            set peak [peak_difference $g [node_column $data $other $zero $device]]
            if {$peak > $hv_max} {
                set hv_max $peak
                set hv_worst "$device $pair"
            }
            if {$peak > $hv_limit} {
                lappend violations "$device $pair" $peak
            }
        }
    }

    # LV DEVICES AND NODES
    set lv_max -inf
    set lv_worst {}
    foreach {device gate drain source} $lv_devices {
        set g [node_column $data $gate $zero $device]
        set d [node_column $data $drain $zero $device]
        set s [node_column $data $source $zero $device]
        foreach {pair a b} [list gate-source $g $s gate-drain $g $d drain-source $d $s] {
            set peak [peak_difference $a $b]
            if {$peak > $lv_max} {
                set lv_max $peak
                set lv_worst "$device $pair"
            }
            if {$peak > $lv_limit} {
                lappend violations "$device $pair" $peak
            }
        }
    }
    foreach node [lv_nodes] {
        set v [node_column $data $node $zero $node]
        foreach {pair reference} [list "against VSS" $zero "against VDD" $vdd] {
            set peak [peak_difference $v $reference]
            if {$peak > $lv_max} {
                set lv_max $peak
                set lv_worst "$node $pair"
            }
            if {$peak > $lv_limit} {
                lappend violations "$node $pair" $peak
            }
        }
    }

    # HBT COLLECTOR-EMITTER
    set hbt_max -inf
    set hbt_worst {}
    foreach {device collector emitter} $hbt_devices {
        set peak [peak_difference [node_column $data $collector $zero $device] [node_column $data $emitter $zero $device]]
        if {$peak > $hbt_max} {
            set hbt_max $peak
            set hbt_worst "$device collector-emitter"
        }
        if {$peak > $hbt_limit} {
            lappend violations "$device collector-emitter" $peak
        }
    }

    if {$hv_max == -inf || $lv_max == -inf || $hbt_max == -inf} {
        error "channel: the stress tables hold no HV device, no LV node or no HBT"
    }
    return [dict create hv_max $hv_max hv_worst $hv_worst lv_max $lv_max lv_worst $lv_worst \
        hbt_max $hbt_max hbt_worst $hbt_worst violations $violations]
}

# The data holds the columns of the roles and of the stress tables. Events are {time kind}
# pairs, kind one of photon, ignored (a photon that must not be detected), race (a photon
# just before BUSY falls, which may be timed or not), armlow and armhigh.
proc channel::check {data events idle_window} {
    variable lv_limit
    variable hv_limit
    variable anode_quenched
    variable idle_tolerance
    variable detect_window
    variable quench_window
    variable mq_on
    variable mr_on
    variable mr_off

    set data [derive $data]
    set time [measure::column $data time]
    set anode [measure::column $data anode]
    set det [measure::column $data det]
    set busy [measure::column $data busy]
    set detc [measure::column $data detc]
    set qg [measure::column $data qg]
    set rg [measure::column $data rg]
    set rm [measure::column $data rm]
    set vdd [measure::column $data vdd]
    set vddh [measure::column $data vddh]
    set en [measure::column $data en]
    set vql [measure::column $data vql]
    set end [lindex $time end]
    lassign $idle_window idle_from idle_to

    set errors 0
    set notes {}

    # IDLE
    set half [expr {0.5 * [measure::average $time $vdd $idle_from $idle_to]}]
    set idle [measure::average $time $anode $idle_from $idle_to]
    set power {}
    foreach v $vdd i [measure::column $data ivdd] vh $vddh ih [measure::column $data ivddh] {
        lappend power [expr {-$v * $i - $vh * $ih}]
    }
    set static_power [measure::average $time $power $idle_from $idle_to]
    set vql_drift [expr {[measure::maximum $time $vql $idle_from $idle_to] - [measure::minimum $time $vql $idle_from $idle_to]}]

    set photons {}
    set ignored {}
    set races {}
    set armlow {}
    set armhigh {}
    foreach event $events {
        lassign $event at kind
        switch -- $kind {
            photon { lappend photons $at }
            ignored { lappend ignored $at }
            race { lappend races $at }
            armlow { lappend armlow $at }
            armhigh { lappend armhigh $at }
            default { error "channel: unknown event kind $kind" }
        }
    }
    if {[llength $armhigh] == 0} {
        error "channel: no armhigh event"
    }
    set first_arm [lindex [lsort -real $armhigh] 0]

    # DETECTIONS
    set det_rises [measure::crossings $time $det $half rise $first_arm $end]
    set busy_falls [measure::crossings $time $busy $half fall $first_arm $end]
    set mr_drive [measure::difference $rg $rm]
    set mr_ons [measure::crossings $time $mr_drive $mr_on rise $first_arm $end]
    set mr_offs [measure::crossings $time $mr_drive $mr_off fall $first_arm $end]
    set en_rises [measure::crossings $time $en $half rise $first_arm $end]
    set qg_level [expr {0.5 * ([measure::maximum $time $qg] + [measure::minimum $time $qg])}]
    set qg_falls [measure::crossings $time $qg $qg_level fall $first_arm $end]
    set detc_rises [measure::crossings $time $detc $half rise $first_arm $end]

    set expected [expr {[llength $photons] + [race_edges $time $det $half $races]}]
    if {[llength $det_rises] != $expected} {
        incr errors [expr {abs([llength $det_rises] - $expected)}]
        lappend notes "[llength $det_rises] DET edges for [llength $photons] photons"
    }

    set dead_times {}
    set restores {}
    set detc_to_mq {}
    set sorted [lsort -real -index 0 $events]
    foreach at $photons {
        set next $end
        set next_kind end
        foreach other $sorted {
            if {[lindex $other 0] > $at && [lindex $other 1] ni {ignored race}} {
                lassign $other next next_kind
                break
            }
        }
        if {[llength [measure::crossings $time $det $half rise $at [expr {$at + $detect_window}]]] == 0} {
            incr errors
            lappend notes "photon at $at: no DET edge"
        }
        if {[measure::maximum $time $anode $at [expr {min($end, $at + $quench_window)}]] < $anode_quenched} {
            incr errors
            lappend notes "photon at $at: anode never reached $anode_quenched V"
        }
        # a cycle cut short by ARM falling has no end of its own
        if {$next_kind eq "armlow"} continue
        set fall {}
        foreach candidate $busy_falls {
            if {$candidate > $at && $candidate <= $next} { set fall $candidate; break }
        }
        if {$fall eq {}} {
            incr errors
            lappend notes "photon at $at: BUSY did not fall before $next"
        } else {
            lappend dead_times [expr {$fall - $at}]
        }
        # restore error: from MR fully off, after its reset, until EN rises
        set on {}
        foreach candidate $mr_ons {
            if {$candidate > $at && $candidate <= $next} { set on $candidate; break }
        }
        set off {}
        foreach candidate $mr_offs {
            if {$on ne {} && $candidate > $on && $candidate <= $next} { set off $candidate; break }
        }
        set rise {}
        foreach candidate $en_rises {
            if {$off ne {} && $candidate > $off && $candidate <= $next} { set rise $candidate; break }
        }
        if {$off eq {}} {
            incr errors
            lappend notes "photon at $at: MR did not turn on and off before $next"
        } elseif {$rise eq {}} {
            incr errors
            lappend notes "photon at $at: EN did not rise after MR turned off"
        } else {
            lappend restores [measure::deviation $time $anode $idle $off $rise]
        }
        foreach candidate $detc_rises {
            if {$candidate >= $at && $candidate <= $next} {
                foreach q $qg_falls {
                    if {$q >= $candidate && $q <= $next} {
                        lappend detc_to_mq [expr {$q - $candidate}]
                        break
                    }
                }
                break
            }
        }
    }
    foreach at $ignored {
        if {[llength [measure::crossings $time $det $half rise $at [expr {$at + $detect_window}]]] > 0} {
            incr errors
            lappend notes "ignored photon at $at was detected"
        }
    }

    # COMPARATOR EDGES WITH NO PHOTON
    set arm [measure::column $data arm]
    foreach rise $detc_rises {
        if {[measure::at $time $busy $rise] > $half || [measure::at $time $arm $rise] < $half} continue
        set explained 0
        foreach at [concat $photons $races] {
            if {$rise >= $at && $rise <= $at + $detect_window} { set explained 1 }
        }
        if {!$explained} {
            incr errors
            lappend notes "DETC edge at $rise with no photon"
        }
    }

    # ANODE AT RE-ARM
    set rearm_errors {}
    foreach fall $busy_falls {
        # BUSY also falls with its supply, which is no re-arm
        if {[measure::at $time $vdd $fall] < 1.8 * $half} continue
        # an avalanche that raced BUSY is already lifting the anode
        set racing 0
        foreach at $races {
            if {$fall >= $at && $fall <= $at + $detect_window} { set racing 1 }
        }
        if {$racing} continue
        set error [expr {[measure::at $time $anode $fall] - $idle}]
        lappend rearm_errors $error
        if {abs($error) > $idle_tolerance} {
            incr errors
            lappend notes "anode [format %.1f [expr {$error * 1e3}]] mV from idle when BUSY fell at $fall"
        }
    }

    # GATED OFF
    foreach at $armlow {
        set check [expr {$at + 3e-9}]
        if {$check < $end && [measure::at $time $busy $check] < $half} {
            incr errors
            lappend notes "BUSY low 3 ns after ARM fell at $at"
        }
        if {$check < $end && [measure::at $time $anode $check] < $anode_quenched} {
            incr errors
            lappend notes "anode below $anode_quenched V 3 ns after ARM fell at $at"
        }
    }

    # DEVICE LIMITS
    set stress [stress $data]
    foreach {name peak} [dict get $stress violations] {
        incr errors
        lappend notes "$name reached [format %.3f $peak] V"
    }

    # QUENCH AND RESET TOGETHER
    set mq_drive [measure::difference $vddh $qg]
    set overlap [measure::overlap $time $mq_drive $mq_on $mr_drive $mr_on]
    if {$overlap > 0} {
        incr errors
        lappend notes "MQ and MR on together for [format %.1f [expr {$overlap * 1e12}]] ps"
    }

    return [dict create errors $errors notes $notes idle $idle static_power $static_power \
        dead_times $dead_times restores $restores rearm_errors $rearm_errors \
        detc_to_mq $detc_to_mq stress $stress overlap $overlap vql_drift $vql_drift \
        det_edges [llength $det_rises]]
}

proc channel::diagnostics {result} {
    measure::report idle_anode_v [dict get $result idle]
    measure::report det_edges [dict get $result det_edges] %d
    foreach value [dict get $result detc_to_mq] {
        measure::report detc_to_mq_ns [expr {$value * 1e9}]
    }
    set stress [dict get $result stress]
    measure::report hv_gate_max_v [dict get $stress hv_max]
    puts "# worst HV stress: [dict get $stress hv_worst] [format %.3f [dict get $stress hv_max]] V"
    measure::report lv_max_v [dict get $stress lv_max]
    puts "# worst LV stress: [dict get $stress lv_worst] [format %.3f [dict get $stress lv_max]] V"
    measure::report hbt_vce_max_v [dict get $stress hbt_max]
    measure::report vql_drift_mv [expr {[dict get $result vql_drift] * 1e3}]
    measure::report overlap_ps [expr {[dict get $result overlap] * 1e12}]
    foreach note [dict get $result notes] {
        puts "# $note"
    }
}

# codes whose hold-off is not longer than the code before
proc channel::nonmonotonic {holdoffs} {
    set count 0
    set previous {}
    foreach value $holdoffs {
        if {$previous ne {} && $value <= $previous} { incr count }
        set previous $value
    }
    return $count
}

# current into the VDD pin fed from VDDH: the mean over the last span of a window in which
# VDD is absent, after its own decoupling has discharged into the pin; positive is into the pin
proc channel::absent_current {time supply from to {span 20e-9}} {
    if {$to - $span < $from} {
        error "channel: window $from to $to is shorter than $span"
    }
    return [measure::average $time $supply [expr {$to - $span}] $to]
}

# largest current drawn from VDDH (the source's branch current is negative when it supplies)
proc channel::vddh_peak {data} {
    set peak 0.0
    foreach current [measure::column $data i(vvddh)] {
        set peak [expr {max($peak, -$current)}]
    }
    return $peak
}

# Threshold that each photon meets: V(OUT) - V(OUTREF) just before it
proc channel::thresholds {data photons {lead 50e-12}} {
    set time [measure::column $data time]
    set out [measure::column $data v(xchan.out)]
    set outref [measure::column $data v(xchan.outref)]
    set values {}
    foreach at $photons {
        set when [expr {$at - $lead}]
        lappend values [expr {[measure::at $time $out $when] - [measure::at $time $outref $when]}]
    }
    return $values
}

# DET edges that race photons gave within the detection window
proc channel::race_edges {time det half races} {
    variable detect_window
    set count 0
    foreach at $races {
        if {[llength [measure::crossings $time $det $half rise $at [expr {$at + $detect_window}]]] > 0} {
            incr count
        }
    }
    return $count
}

# Class of an avalanche for the timing check: timed when the channel is armed at its onset,
# race when BUSY falls less than race_window after it (either outcome is allowed), blind otherwise
proc channel::avalanche_class {time busy half onset {race_window 1.2e-9}} {
    if {[measure::at $time $busy $onset] < $half} {
        return timed
    }
    if {[llength [measure::crossings $time $busy $half fall $onset [expr {$onset + $race_window}]]] > 0} {
        return race
    }
    return blind
}

# Match every DET edge to the latest avalanche that starts before it. Avalanches are
# {onset class} pairs. An edge is wrong when it is more than window after its avalanche,
# has none, or belongs to a blind avalanche; a timed avalanche with no edge is missed.
proc channel::attribute {det_rises avalanches window} {
    set sorted [lsort -real -index 0 $avalanches]
    foreach avalanche $sorted {
        lassign $avalanche onset class
        if {$class ni {timed race blind}} {
            error "channel: unknown avalanche class $class"
        }
        set edges($onset) 0
    }
    set errors 0
    set notes {}
    set delays {}
    foreach rise [lsort -real $det_rises] {
        set owner {}
        foreach avalanche $sorted {
            if {[lindex $avalanche 0] <= $rise} { set owner $avalanche }
        }
        if {$owner eq {}} {
            incr errors
            lappend notes "DET edge at $rise with no avalanche before it"
            continue
        }
        lassign $owner onset class
        set delay [expr {$rise - $onset}]
        incr edges($onset)
        if {$class eq "blind"} {
            incr errors
            lappend notes "DET edge at $rise for the blind avalanche at $onset"
        } elseif {$delay > $window} {
            incr errors
            lappend notes "DET edge at $rise is [format %.2f [expr {$delay * 1e9}]] ns after its avalanche"
        } elseif {$edges($onset) > 1} {
            incr errors
            lappend notes "second DET edge at $rise for the avalanche at $onset"
        } else {
            lappend delays $delay
        }
    }
    foreach avalanche $sorted {
        lassign $avalanche onset class
        if {$class eq "timed" && $edges($onset) == 0} {
            incr errors
            lappend notes "avalanche at $onset was not timed"
        }
    }
    return [dict create errors $errors notes $notes delays $delays]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    puts -nonewline [channel::save_text]
}
