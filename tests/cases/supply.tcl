# Supply pins for the supply separation check

# Draw two rails, labelled at their left ends
proc supply_case {name pins {strap 0}} {
    leg::begin $name
    set y 0
    foreach pin $pins {
        leg::rect metal3 0 $y 2000 [expr {$y + 80}]
        leg::pin $pin inout metal3 0 $y 80 [expr {$y + 80}]
        incr y 200
    }

    # Strap the rails on metal2 where asked
    if {$strap} {
        leg::rect metal2 1000 0 1040 280
        leg::rect via2 1000 20 1040 60
        leg::rect via2 1000 220 1040 260
    }
    leg::finish $name $pins {} [list "supply check case"]
}

supply_case t_supply_apart {vdda vddd}
supply_case t_supply_shorted {vdda vddd} 1
supply_case t_supply_lone {vdda vss}
rename supply_case {}
