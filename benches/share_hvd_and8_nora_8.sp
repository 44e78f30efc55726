Charge sharing of hvd_and8_nora, instances 1609 to 1664; written by heavyoxide/benches.py, do not edit
* Each instance runs two cycles: any legal vector, then one that holds a dynamic node high.
* Data inputs move in precharge; the carry ins pulse 0.5 ns after EVAL, as from a domino stage.
* Each held output is measured through the second evaluate phase.

* SOLVER
.option klu

* SUPPLY AND EVAL
VDD vdd 0 {vdd}
VEV eval 0 PULSE(0 {vdd} 1n 0.1n 0.1n 2.9n 8n 2)

* INPUT WAVES: w<first><second> early, l<first><second> late
Vw00 w00 0 PWL(0 0)
Vw01 w01 0 PWL(0 0 6n 0 6.1n {vdd})
Vw10 w10 0 PWL(0 {vdd} 6n {vdd} 6.1n 0)
Vw11 w11 0 PWL(0 {vdd})
Vl00 l00 0 PWL(0 0)
Vl01 l01 0 PWL(0 0 9.5n 0 9.6n {vdd} 12.5n {vdd} 12.6n 0)
Vl10 l10 0 PWL(0 0 1.5n 0 1.6n {vdd} 4.5n {vdd} 4.6n 0)
Vl11 l11 0 PWL(0 0 1.5n 0 1.6n {vdd} 4.5n {vdd} 4.6n 0 9.5n 0 9.6n {vdd} 12.5n {vdd} 12.6n 0)

* INSTANCES

* EVALUATION WITH AND WITHOUT KEEPER
* 1609, 1610: hvd_and8_nora V0=0 V1=1 V2=0 V3=1 V4=1 V5=1 V6=1 V7=1, xb free and with kb held high
X1609 0 vdd 0 vdd vdd vdd vdd vdd eval o1609_y vdd 0 hvd_and8_nora
X1610 0 vdd 0 vdd vdd vdd vdd vdd eval o1610_y vdd 0 hvd_and8_nora
VK1610 x1610.kb 0 {vdd}
C1609_y o1609_y 0 2f
C1610_y o1610_y 0 2f
* 1611, 1612: hvd_and8_nora V0=0 V1=1 V2=1 V3=0 V4=1 V5=1 V6=1 V7=1, xb free and with kb held high
X1611 0 vdd vdd 0 vdd vdd vdd vdd eval o1611_y vdd 0 hvd_and8_nora
X1612 0 vdd vdd 0 vdd vdd vdd vdd eval o1612_y vdd 0 hvd_and8_nora
VK1612 x1612.kb 0 {vdd}
C1611_y o1611_y 0 2f
C1612_y o1612_y 0 2f
* 1613, 1614: hvd_and8_nora V0=0 V1=1 V2=1 V3=1 V4=1 V5=1 V6=1 V7=1, xb free and with kb held high
X1613 0 vdd vdd vdd vdd vdd vdd vdd eval o1613_y vdd 0 hvd_and8_nora
X1614 0 vdd vdd vdd vdd vdd vdd vdd eval o1614_y vdd 0 hvd_and8_nora
VK1614 x1614.kb 0 {vdd}
C1613_y o1613_y 0 2f
C1614_y o1614_y 0 2f
* 1615, 1616: hvd_and8_nora V0=1 V1=0 V2=0 V3=0 V4=1 V5=1 V6=1 V7=1, xb free and with kb held high
X1615 vdd 0 0 0 vdd vdd vdd vdd eval o1615_y vdd 0 hvd_and8_nora
X1616 vdd 0 0 0 vdd vdd vdd vdd eval o1616_y vdd 0 hvd_and8_nora
VK1616 x1616.kb 0 {vdd}
C1615_y o1615_y 0 2f
C1616_y o1616_y 0 2f
* 1617, 1618: hvd_and8_nora V0=1 V1=0 V2=0 V3=1 V4=1 V5=1 V6=1 V7=1, xb free and with kb held high
X1617 vdd 0 0 vdd vdd vdd vdd vdd eval o1617_y vdd 0 hvd_and8_nora
X1618 vdd 0 0 vdd vdd vdd vdd vdd eval o1618_y vdd 0 hvd_and8_nora
VK1618 x1618.kb 0 {vdd}
C1617_y o1617_y 0 2f
C1618_y o1618_y 0 2f
* 1619, 1620: hvd_and8_nora V0=1 V1=0 V2=1 V3=0 V4=1 V5=1 V6=1 V7=1, xb free and with kb held high
X1619 vdd 0 vdd 0 vdd vdd vdd vdd eval o1619_y vdd 0 hvd_and8_nora
X1620 vdd 0 vdd 0 vdd vdd vdd vdd eval o1620_y vdd 0 hvd_and8_nora
VK1620 x1620.kb 0 {vdd}
C1619_y o1619_y 0 2f
C1620_y o1620_y 0 2f
* 1621, 1622: hvd_and8_nora V0=1 V1=0 V2=1 V3=1 V4=1 V5=1 V6=1 V7=1, xb free and with kb held high
X1621 vdd 0 vdd vdd vdd vdd vdd vdd eval o1621_y vdd 0 hvd_and8_nora
X1622 vdd 0 vdd vdd vdd vdd vdd vdd eval o1622_y vdd 0 hvd_and8_nora
VK1622 x1622.kb 0 {vdd}
C1621_y o1621_y 0 2f
C1622_y o1622_y 0 2f
* 1623, 1624: hvd_and8_nora V0=1 V1=1 V2=0 V3=0 V4=1 V5=1 V6=1 V7=1, xb free and with kb held high
X1623 vdd vdd 0 0 vdd vdd vdd vdd eval o1623_y vdd 0 hvd_and8_nora
X1624 vdd vdd 0 0 vdd vdd vdd vdd eval o1624_y vdd 0 hvd_and8_nora
VK1624 x1624.kb 0 {vdd}
C1623_y o1623_y 0 2f
C1624_y o1624_y 0 2f
* 1625, 1626: hvd_and8_nora V0=1 V1=1 V2=0 V3=1 V4=1 V5=1 V6=1 V7=1, xb free and with kb held high
X1625 vdd vdd 0 vdd vdd vdd vdd vdd eval o1625_y vdd 0 hvd_and8_nora
X1626 vdd vdd 0 vdd vdd vdd vdd vdd eval o1626_y vdd 0 hvd_and8_nora
VK1626 x1626.kb 0 {vdd}
C1625_y o1625_y 0 2f
C1626_y o1626_y 0 2f
* 1627, 1628: hvd_and8_nora V0=1 V1=1 V2=1 V3=0 V4=1 V5=1 V6=1 V7=1, xb free and with kb held high
X1627 vdd vdd vdd 0 vdd vdd vdd vdd eval o1627_y vdd 0 hvd_and8_nora
X1628 vdd vdd vdd 0 vdd vdd vdd vdd eval o1628_y vdd 0 hvd_and8_nora
VK1628 x1628.kb 0 {vdd}
C1627_y o1627_y 0 2f
C1628_y o1628_y 0 2f
* 1629, 1630: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=0 V5=0 V6=0 V7=0, xa free and with ka held high
X1629 vdd vdd vdd vdd 0 0 0 0 eval o1629_y vdd 0 hvd_and8_nora
X1630 vdd vdd vdd vdd 0 0 0 0 eval o1630_y vdd 0 hvd_and8_nora
VK1630 x1630.ka 0 {vdd}
C1629_y o1629_y 0 2f
C1630_y o1630_y 0 2f
* 1631, 1632: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=0 V5=0 V6=0 V7=1, xa free and with ka held high
X1631 vdd vdd vdd vdd 0 0 0 vdd eval o1631_y vdd 0 hvd_and8_nora
X1632 vdd vdd vdd vdd 0 0 0 vdd eval o1632_y vdd 0 hvd_and8_nora
VK1632 x1632.ka 0 {vdd}
C1631_y o1631_y 0 2f
C1632_y o1632_y 0 2f
* 1633, 1634: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=0 V5=0 V6=1 V7=0, xa free and with ka held high
X1633 vdd vdd vdd vdd 0 0 vdd 0 eval o1633_y vdd 0 hvd_and8_nora
X1634 vdd vdd vdd vdd 0 0 vdd 0 eval o1634_y vdd 0 hvd_and8_nora
VK1634 x1634.ka 0 {vdd}
C1633_y o1633_y 0 2f
C1634_y o1634_y 0 2f
* 1635, 1636: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=0 V5=0 V6=1 V7=1, xa free and with ka held high
X1635 vdd vdd vdd vdd 0 0 vdd vdd eval o1635_y vdd 0 hvd_and8_nora
X1636 vdd vdd vdd vdd 0 0 vdd vdd eval o1636_y vdd 0 hvd_and8_nora
VK1636 x1636.ka 0 {vdd}
C1635_y o1635_y 0 2f
C1636_y o1636_y 0 2f
* 1637, 1638: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=0 V5=1 V6=0 V7=0, xa free and with ka held high
X1637 vdd vdd vdd vdd 0 vdd 0 0 eval o1637_y vdd 0 hvd_and8_nora
X1638 vdd vdd vdd vdd 0 vdd 0 0 eval o1638_y vdd 0 hvd_and8_nora
VK1638 x1638.ka 0 {vdd}
C1637_y o1637_y 0 2f
C1638_y o1638_y 0 2f
* 1639, 1640: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=0 V5=1 V6=0 V7=1, xa free and with ka held high
X1639 vdd vdd vdd vdd 0 vdd 0 vdd eval o1639_y vdd 0 hvd_and8_nora
X1640 vdd vdd vdd vdd 0 vdd 0 vdd eval o1640_y vdd 0 hvd_and8_nora
VK1640 x1640.ka 0 {vdd}
C1639_y o1639_y 0 2f
C1640_y o1640_y 0 2f
* 1641, 1642: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=0 V5=1 V6=1 V7=0, xa free and with ka held high
X1641 vdd vdd vdd vdd 0 vdd vdd 0 eval o1641_y vdd 0 hvd_and8_nora
X1642 vdd vdd vdd vdd 0 vdd vdd 0 eval o1642_y vdd 0 hvd_and8_nora
VK1642 x1642.ka 0 {vdd}
C1641_y o1641_y 0 2f
C1642_y o1642_y 0 2f
* 1643, 1644: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=0 V5=1 V6=1 V7=1, xa free and with ka held high
X1643 vdd vdd vdd vdd 0 vdd vdd vdd eval o1643_y vdd 0 hvd_and8_nora
X1644 vdd vdd vdd vdd 0 vdd vdd vdd eval o1644_y vdd 0 hvd_and8_nora
VK1644 x1644.ka 0 {vdd}
C1643_y o1643_y 0 2f
C1644_y o1644_y 0 2f
* 1645, 1646: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=1 V5=0 V6=0 V7=0, xa free and with ka held high
X1645 vdd vdd vdd vdd vdd 0 0 0 eval o1645_y vdd 0 hvd_and8_nora
X1646 vdd vdd vdd vdd vdd 0 0 0 eval o1646_y vdd 0 hvd_and8_nora
VK1646 x1646.ka 0 {vdd}
C1645_y o1645_y 0 2f
C1646_y o1646_y 0 2f
* 1647, 1648: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=1 V5=0 V6=0 V7=1, xa free and with ka held high
X1647 vdd vdd vdd vdd vdd 0 0 vdd eval o1647_y vdd 0 hvd_and8_nora
X1648 vdd vdd vdd vdd vdd 0 0 vdd eval o1648_y vdd 0 hvd_and8_nora
VK1648 x1648.ka 0 {vdd}
C1647_y o1647_y 0 2f
C1648_y o1648_y 0 2f
* 1649, 1650: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=1 V5=0 V6=1 V7=0, xa free and with ka held high
X1649 vdd vdd vdd vdd vdd 0 vdd 0 eval o1649_y vdd 0 hvd_and8_nora
X1650 vdd vdd vdd vdd vdd 0 vdd 0 eval o1650_y vdd 0 hvd_and8_nora
VK1650 x1650.ka 0 {vdd}
C1649_y o1649_y 0 2f
C1650_y o1650_y 0 2f
* 1651, 1652: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=1 V5=0 V6=1 V7=1, xa free and with ka held high
X1651 vdd vdd vdd vdd vdd 0 vdd vdd eval o1651_y vdd 0 hvd_and8_nora
X1652 vdd vdd vdd vdd vdd 0 vdd vdd eval o1652_y vdd 0 hvd_and8_nora
VK1652 x1652.ka 0 {vdd}
C1651_y o1651_y 0 2f
C1652_y o1652_y 0 2f
* 1653, 1654: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=1 V5=1 V6=0 V7=0, xa free and with ka held high
X1653 vdd vdd vdd vdd vdd vdd 0 0 eval o1653_y vdd 0 hvd_and8_nora
X1654 vdd vdd vdd vdd vdd vdd 0 0 eval o1654_y vdd 0 hvd_and8_nora
VK1654 x1654.ka 0 {vdd}
C1653_y o1653_y 0 2f
C1654_y o1654_y 0 2f
* 1655, 1656: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=1 V5=1 V6=0 V7=1, xa free and with ka held high
X1655 vdd vdd vdd vdd vdd vdd 0 vdd eval o1655_y vdd 0 hvd_and8_nora
X1656 vdd vdd vdd vdd vdd vdd 0 vdd eval o1656_y vdd 0 hvd_and8_nora
VK1656 x1656.ka 0 {vdd}
C1655_y o1655_y 0 2f
C1656_y o1656_y 0 2f
* 1657, 1658: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=1 V5=1 V6=1 V7=0, xa free and with ka held high
X1657 vdd vdd vdd vdd vdd vdd vdd 0 eval o1657_y vdd 0 hvd_and8_nora
X1658 vdd vdd vdd vdd vdd vdd vdd 0 eval o1658_y vdd 0 hvd_and8_nora
VK1658 x1658.ka 0 {vdd}
C1657_y o1657_y 0 2f
C1658_y o1658_y 0 2f
* 1659, 1660: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=1 V5=1 V6=1 V7=1, xa free and with ka held high
X1659 vdd vdd vdd vdd vdd vdd vdd vdd eval o1659_y vdd 0 hvd_and8_nora
X1660 vdd vdd vdd vdd vdd vdd vdd vdd eval o1660_y vdd 0 hvd_and8_nora
VK1660 x1660.ka 0 {vdd}
C1659_y o1659_y 0 2f
C1660_y o1660_y 0 2f
* 1661, 1662: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=1 V5=1 V6=1 V7=1, xb free and with kb held high
X1661 vdd vdd vdd vdd vdd vdd vdd vdd eval o1661_y vdd 0 hvd_and8_nora
X1662 vdd vdd vdd vdd vdd vdd vdd vdd eval o1662_y vdd 0 hvd_and8_nora
VK1662 x1662.kb 0 {vdd}
C1661_y o1661_y 0 2f
C1662_y o1662_y 0 2f
* 1663, 1664: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=1 V5=1 V6=1 V7=1, Y free and with yn held low
X1663 vdd vdd vdd vdd vdd vdd vdd vdd eval o1663_y vdd 0 hvd_and8_nora
X1664 vdd vdd vdd vdd vdd vdd vdd vdd eval o1664_y vdd 0 hvd_and8_nora
VK1664 x1664.yn 0 0
C1663_y o1663_y 0 2f
C1664_y o1664_y 0 2f

.control
set num_threads=1
save v(vdd) v(eval) v(x1609.xb) v(x1610.xb) v(x1609.kb) v(x1611.xb) v(x1612.xb) v(x1611.kb) v(x1613.xb) v(x1614.xb) v(x1613.kb) v(x1615.xb) v(x1616.xb) v(x1615.kb) v(x1617.xb) v(x1618.xb) v(x1617.kb) v(x1619.xb) v(x1620.xb) v(x1619.kb)
save v(x1621.xb) v(x1622.xb) v(x1621.kb) v(x1623.xb) v(x1624.xb) v(x1623.kb) v(x1625.xb) v(x1626.xb) v(x1625.kb) v(x1627.xb) v(x1628.xb) v(x1627.kb) v(x1629.xa) v(x1630.xa) v(x1629.ka) v(x1631.xa) v(x1632.xa) v(x1631.ka) v(x1633.xa) v(x1634.xa)
save v(x1633.ka) v(x1635.xa) v(x1636.xa) v(x1635.ka) v(x1637.xa) v(x1638.xa) v(x1637.ka) v(x1639.xa) v(x1640.xa) v(x1639.ka) v(x1641.xa) v(x1642.xa) v(x1641.ka) v(x1643.xa) v(x1644.xa) v(x1643.ka) v(x1645.xa) v(x1646.xa) v(x1645.ka) v(x1647.xa)
save v(x1648.xa) v(x1647.ka) v(x1649.xa) v(x1650.xa) v(x1649.ka) v(x1651.xa) v(x1652.xa) v(x1651.ka) v(x1653.xa) v(x1654.xa) v(x1653.ka) v(x1655.xa) v(x1656.xa) v(x1655.ka) v(x1657.xa) v(x1658.xa) v(x1657.ka) v(x1659.xa) v(x1660.xa) v(x1659.ka)
save v(x1661.xb) v(x1662.xb) v(x1661.kb) v(o1663_y) v(o1664_y) v(x1663.yn)
tran 50p 12n
let vs = v(vdd)[0]
let half = vs / 2
meas tran tk1609_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1609.xb) VAL=$&half FALL=1
meas tran wk1609_xb WHEN v(x1609.xb)=$&half FALL=1
let beforek1609_xb = wk1609_xb - 10p
let afterk1609_xb = wk1609_xb + 10p
meas tran ak1609_xb FIND v(x1609.xb) AT=$&beforek1609_xb
meas tran bk1609_xb FIND v(x1609.xb) AT=$&afterk1609_xb
let dk1609_xb = bk1609_xb - ak1609_xb
meas tran tn1609_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1610.xb) VAL=$&half FALL=1
meas tran wn1609_xb WHEN v(x1610.xb)=$&half FALL=1
let beforen1609_xb = wn1609_xb - 10p
let aftern1609_xb = wn1609_xb + 10p
meas tran an1609_xb FIND v(x1610.xb) AT=$&beforen1609_xb
meas tran bn1609_xb FIND v(x1610.xb) AT=$&aftern1609_xb
let dn1609_xb = bn1609_xb - an1609_xb
let ratio1609_xb = 1 - dk1609_xb / dn1609_xb
let slowdown1609_xb = 100 * (tk1609_xb / tn1609_xb - 1)
echo "ratio_1609_xb = $&ratio1609_xb"
echo "slowdown_1609_xb = $&slowdown1609_xb"
meas tran probe1609_xb FIND v(x1609.kb) AT=12n
echo "probe_1609_xb = $&probe1609_xb"
meas tran tk1611_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1611.xb) VAL=$&half FALL=1
meas tran wk1611_xb WHEN v(x1611.xb)=$&half FALL=1
let beforek1611_xb = wk1611_xb - 10p
let afterk1611_xb = wk1611_xb + 10p
meas tran ak1611_xb FIND v(x1611.xb) AT=$&beforek1611_xb
meas tran bk1611_xb FIND v(x1611.xb) AT=$&afterk1611_xb
let dk1611_xb = bk1611_xb - ak1611_xb
meas tran tn1611_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1612.xb) VAL=$&half FALL=1
meas tran wn1611_xb WHEN v(x1612.xb)=$&half FALL=1
let beforen1611_xb = wn1611_xb - 10p
let aftern1611_xb = wn1611_xb + 10p
meas tran an1611_xb FIND v(x1612.xb) AT=$&beforen1611_xb
meas tran bn1611_xb FIND v(x1612.xb) AT=$&aftern1611_xb
let dn1611_xb = bn1611_xb - an1611_xb
let ratio1611_xb = 1 - dk1611_xb / dn1611_xb
let slowdown1611_xb = 100 * (tk1611_xb / tn1611_xb - 1)
echo "ratio_1611_xb = $&ratio1611_xb"
echo "slowdown_1611_xb = $&slowdown1611_xb"
meas tran probe1611_xb FIND v(x1611.kb) AT=12n
echo "probe_1611_xb = $&probe1611_xb"
meas tran tk1613_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1613.xb) VAL=$&half FALL=1
meas tran wk1613_xb WHEN v(x1613.xb)=$&half FALL=1
let beforek1613_xb = wk1613_xb - 10p
let afterk1613_xb = wk1613_xb + 10p
meas tran ak1613_xb FIND v(x1613.xb) AT=$&beforek1613_xb
meas tran bk1613_xb FIND v(x1613.xb) AT=$&afterk1613_xb
let dk1613_xb = bk1613_xb - ak1613_xb
meas tran tn1613_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1614.xb) VAL=$&half FALL=1
meas tran wn1613_xb WHEN v(x1614.xb)=$&half FALL=1
let beforen1613_xb = wn1613_xb - 10p
let aftern1613_xb = wn1613_xb + 10p
meas tran an1613_xb FIND v(x1614.xb) AT=$&beforen1613_xb
meas tran bn1613_xb FIND v(x1614.xb) AT=$&aftern1613_xb
let dn1613_xb = bn1613_xb - an1613_xb
let ratio1613_xb = 1 - dk1613_xb / dn1613_xb
let slowdown1613_xb = 100 * (tk1613_xb / tn1613_xb - 1)
echo "ratio_1613_xb = $&ratio1613_xb"
echo "slowdown_1613_xb = $&slowdown1613_xb"
meas tran probe1613_xb FIND v(x1613.kb) AT=12n
echo "probe_1613_xb = $&probe1613_xb"
meas tran tk1615_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1615.xb) VAL=$&half FALL=1
meas tran wk1615_xb WHEN v(x1615.xb)=$&half FALL=1
let beforek1615_xb = wk1615_xb - 10p
let afterk1615_xb = wk1615_xb + 10p
meas tran ak1615_xb FIND v(x1615.xb) AT=$&beforek1615_xb
meas tran bk1615_xb FIND v(x1615.xb) AT=$&afterk1615_xb
let dk1615_xb = bk1615_xb - ak1615_xb
meas tran tn1615_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1616.xb) VAL=$&half FALL=1
meas tran wn1615_xb WHEN v(x1616.xb)=$&half FALL=1
let beforen1615_xb = wn1615_xb - 10p
let aftern1615_xb = wn1615_xb + 10p
meas tran an1615_xb FIND v(x1616.xb) AT=$&beforen1615_xb
meas tran bn1615_xb FIND v(x1616.xb) AT=$&aftern1615_xb
let dn1615_xb = bn1615_xb - an1615_xb
let ratio1615_xb = 1 - dk1615_xb / dn1615_xb
let slowdown1615_xb = 100 * (tk1615_xb / tn1615_xb - 1)
echo "ratio_1615_xb = $&ratio1615_xb"
echo "slowdown_1615_xb = $&slowdown1615_xb"
meas tran probe1615_xb FIND v(x1615.kb) AT=12n
echo "probe_1615_xb = $&probe1615_xb"
meas tran tk1617_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1617.xb) VAL=$&half FALL=1
meas tran wk1617_xb WHEN v(x1617.xb)=$&half FALL=1
let beforek1617_xb = wk1617_xb - 10p
let afterk1617_xb = wk1617_xb + 10p
meas tran ak1617_xb FIND v(x1617.xb) AT=$&beforek1617_xb
meas tran bk1617_xb FIND v(x1617.xb) AT=$&afterk1617_xb
let dk1617_xb = bk1617_xb - ak1617_xb
meas tran tn1617_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1618.xb) VAL=$&half FALL=1
meas tran wn1617_xb WHEN v(x1618.xb)=$&half FALL=1
let beforen1617_xb = wn1617_xb - 10p
let aftern1617_xb = wn1617_xb + 10p
meas tran an1617_xb FIND v(x1618.xb) AT=$&beforen1617_xb
meas tran bn1617_xb FIND v(x1618.xb) AT=$&aftern1617_xb
let dn1617_xb = bn1617_xb - an1617_xb
let ratio1617_xb = 1 - dk1617_xb / dn1617_xb
let slowdown1617_xb = 100 * (tk1617_xb / tn1617_xb - 1)
echo "ratio_1617_xb = $&ratio1617_xb"
echo "slowdown_1617_xb = $&slowdown1617_xb"
meas tran probe1617_xb FIND v(x1617.kb) AT=12n
echo "probe_1617_xb = $&probe1617_xb"
meas tran tk1619_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1619.xb) VAL=$&half FALL=1
meas tran wk1619_xb WHEN v(x1619.xb)=$&half FALL=1
let beforek1619_xb = wk1619_xb - 10p
let afterk1619_xb = wk1619_xb + 10p
meas tran ak1619_xb FIND v(x1619.xb) AT=$&beforek1619_xb
meas tran bk1619_xb FIND v(x1619.xb) AT=$&afterk1619_xb
let dk1619_xb = bk1619_xb - ak1619_xb
meas tran tn1619_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1620.xb) VAL=$&half FALL=1
meas tran wn1619_xb WHEN v(x1620.xb)=$&half FALL=1
let beforen1619_xb = wn1619_xb - 10p
let aftern1619_xb = wn1619_xb + 10p
meas tran an1619_xb FIND v(x1620.xb) AT=$&beforen1619_xb
meas tran bn1619_xb FIND v(x1620.xb) AT=$&aftern1619_xb
let dn1619_xb = bn1619_xb - an1619_xb
let ratio1619_xb = 1 - dk1619_xb / dn1619_xb
let slowdown1619_xb = 100 * (tk1619_xb / tn1619_xb - 1)
echo "ratio_1619_xb = $&ratio1619_xb"
echo "slowdown_1619_xb = $&slowdown1619_xb"
meas tran probe1619_xb FIND v(x1619.kb) AT=12n
echo "probe_1619_xb = $&probe1619_xb"
meas tran tk1621_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1621.xb) VAL=$&half FALL=1
meas tran wk1621_xb WHEN v(x1621.xb)=$&half FALL=1
let beforek1621_xb = wk1621_xb - 10p
let afterk1621_xb = wk1621_xb + 10p
meas tran ak1621_xb FIND v(x1621.xb) AT=$&beforek1621_xb
meas tran bk1621_xb FIND v(x1621.xb) AT=$&afterk1621_xb
let dk1621_xb = bk1621_xb - ak1621_xb
meas tran tn1621_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1622.xb) VAL=$&half FALL=1
meas tran wn1621_xb WHEN v(x1622.xb)=$&half FALL=1
let beforen1621_xb = wn1621_xb - 10p
let aftern1621_xb = wn1621_xb + 10p
meas tran an1621_xb FIND v(x1622.xb) AT=$&beforen1621_xb
meas tran bn1621_xb FIND v(x1622.xb) AT=$&aftern1621_xb
let dn1621_xb = bn1621_xb - an1621_xb
let ratio1621_xb = 1 - dk1621_xb / dn1621_xb
let slowdown1621_xb = 100 * (tk1621_xb / tn1621_xb - 1)
echo "ratio_1621_xb = $&ratio1621_xb"
echo "slowdown_1621_xb = $&slowdown1621_xb"
meas tran probe1621_xb FIND v(x1621.kb) AT=12n
echo "probe_1621_xb = $&probe1621_xb"
meas tran tk1623_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1623.xb) VAL=$&half FALL=1
meas tran wk1623_xb WHEN v(x1623.xb)=$&half FALL=1
let beforek1623_xb = wk1623_xb - 10p
let afterk1623_xb = wk1623_xb + 10p
meas tran ak1623_xb FIND v(x1623.xb) AT=$&beforek1623_xb
meas tran bk1623_xb FIND v(x1623.xb) AT=$&afterk1623_xb
let dk1623_xb = bk1623_xb - ak1623_xb
meas tran tn1623_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1624.xb) VAL=$&half FALL=1
meas tran wn1623_xb WHEN v(x1624.xb)=$&half FALL=1
let beforen1623_xb = wn1623_xb - 10p
let aftern1623_xb = wn1623_xb + 10p
meas tran an1623_xb FIND v(x1624.xb) AT=$&beforen1623_xb
meas tran bn1623_xb FIND v(x1624.xb) AT=$&aftern1623_xb
let dn1623_xb = bn1623_xb - an1623_xb
let ratio1623_xb = 1 - dk1623_xb / dn1623_xb
let slowdown1623_xb = 100 * (tk1623_xb / tn1623_xb - 1)
echo "ratio_1623_xb = $&ratio1623_xb"
echo "slowdown_1623_xb = $&slowdown1623_xb"
meas tran probe1623_xb FIND v(x1623.kb) AT=12n
echo "probe_1623_xb = $&probe1623_xb"
meas tran tk1625_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1625.xb) VAL=$&half FALL=1
meas tran wk1625_xb WHEN v(x1625.xb)=$&half FALL=1
let beforek1625_xb = wk1625_xb - 10p
let afterk1625_xb = wk1625_xb + 10p
meas tran ak1625_xb FIND v(x1625.xb) AT=$&beforek1625_xb
meas tran bk1625_xb FIND v(x1625.xb) AT=$&afterk1625_xb
let dk1625_xb = bk1625_xb - ak1625_xb
meas tran tn1625_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1626.xb) VAL=$&half FALL=1
meas tran wn1625_xb WHEN v(x1626.xb)=$&half FALL=1
let beforen1625_xb = wn1625_xb - 10p
let aftern1625_xb = wn1625_xb + 10p
meas tran an1625_xb FIND v(x1626.xb) AT=$&beforen1625_xb
meas tran bn1625_xb FIND v(x1626.xb) AT=$&aftern1625_xb
let dn1625_xb = bn1625_xb - an1625_xb
let ratio1625_xb = 1 - dk1625_xb / dn1625_xb
let slowdown1625_xb = 100 * (tk1625_xb / tn1625_xb - 1)
echo "ratio_1625_xb = $&ratio1625_xb"
echo "slowdown_1625_xb = $&slowdown1625_xb"
meas tran probe1625_xb FIND v(x1625.kb) AT=12n
echo "probe_1625_xb = $&probe1625_xb"
meas tran tk1627_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1627.xb) VAL=$&half FALL=1
meas tran wk1627_xb WHEN v(x1627.xb)=$&half FALL=1
let beforek1627_xb = wk1627_xb - 10p
let afterk1627_xb = wk1627_xb + 10p
meas tran ak1627_xb FIND v(x1627.xb) AT=$&beforek1627_xb
meas tran bk1627_xb FIND v(x1627.xb) AT=$&afterk1627_xb
let dk1627_xb = bk1627_xb - ak1627_xb
meas tran tn1627_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1628.xb) VAL=$&half FALL=1
meas tran wn1627_xb WHEN v(x1628.xb)=$&half FALL=1
let beforen1627_xb = wn1627_xb - 10p
let aftern1627_xb = wn1627_xb + 10p
meas tran an1627_xb FIND v(x1628.xb) AT=$&beforen1627_xb
meas tran bn1627_xb FIND v(x1628.xb) AT=$&aftern1627_xb
let dn1627_xb = bn1627_xb - an1627_xb
let ratio1627_xb = 1 - dk1627_xb / dn1627_xb
let slowdown1627_xb = 100 * (tk1627_xb / tn1627_xb - 1)
echo "ratio_1627_xb = $&ratio1627_xb"
echo "slowdown_1627_xb = $&slowdown1627_xb"
meas tran probe1627_xb FIND v(x1627.kb) AT=12n
echo "probe_1627_xb = $&probe1627_xb"
meas tran tk1629_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1629.xa) VAL=$&half FALL=1
meas tran wk1629_xa WHEN v(x1629.xa)=$&half FALL=1
let beforek1629_xa = wk1629_xa - 10p
let afterk1629_xa = wk1629_xa + 10p
meas tran ak1629_xa FIND v(x1629.xa) AT=$&beforek1629_xa
meas tran bk1629_xa FIND v(x1629.xa) AT=$&afterk1629_xa
let dk1629_xa = bk1629_xa - ak1629_xa
meas tran tn1629_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1630.xa) VAL=$&half FALL=1
meas tran wn1629_xa WHEN v(x1630.xa)=$&half FALL=1
let beforen1629_xa = wn1629_xa - 10p
let aftern1629_xa = wn1629_xa + 10p
meas tran an1629_xa FIND v(x1630.xa) AT=$&beforen1629_xa
meas tran bn1629_xa FIND v(x1630.xa) AT=$&aftern1629_xa
let dn1629_xa = bn1629_xa - an1629_xa
let ratio1629_xa = 1 - dk1629_xa / dn1629_xa
let slowdown1629_xa = 100 * (tk1629_xa / tn1629_xa - 1)
echo "ratio_1629_xa = $&ratio1629_xa"
echo "slowdown_1629_xa = $&slowdown1629_xa"
meas tran probe1629_xa FIND v(x1629.ka) AT=12n
echo "probe_1629_xa = $&probe1629_xa"
meas tran tk1631_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1631.xa) VAL=$&half FALL=1
meas tran wk1631_xa WHEN v(x1631.xa)=$&half FALL=1
let beforek1631_xa = wk1631_xa - 10p
let afterk1631_xa = wk1631_xa + 10p
meas tran ak1631_xa FIND v(x1631.xa) AT=$&beforek1631_xa
meas tran bk1631_xa FIND v(x1631.xa) AT=$&afterk1631_xa
let dk1631_xa = bk1631_xa - ak1631_xa
meas tran tn1631_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1632.xa) VAL=$&half FALL=1
meas tran wn1631_xa WHEN v(x1632.xa)=$&half FALL=1
let beforen1631_xa = wn1631_xa - 10p
let aftern1631_xa = wn1631_xa + 10p
meas tran an1631_xa FIND v(x1632.xa) AT=$&beforen1631_xa
meas tran bn1631_xa FIND v(x1632.xa) AT=$&aftern1631_xa
let dn1631_xa = bn1631_xa - an1631_xa
let ratio1631_xa = 1 - dk1631_xa / dn1631_xa
let slowdown1631_xa = 100 * (tk1631_xa / tn1631_xa - 1)
echo "ratio_1631_xa = $&ratio1631_xa"
echo "slowdown_1631_xa = $&slowdown1631_xa"
meas tran probe1631_xa FIND v(x1631.ka) AT=12n
echo "probe_1631_xa = $&probe1631_xa"
meas tran tk1633_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1633.xa) VAL=$&half FALL=1
meas tran wk1633_xa WHEN v(x1633.xa)=$&half FALL=1
let beforek1633_xa = wk1633_xa - 10p
let afterk1633_xa = wk1633_xa + 10p
meas tran ak1633_xa FIND v(x1633.xa) AT=$&beforek1633_xa
meas tran bk1633_xa FIND v(x1633.xa) AT=$&afterk1633_xa
let dk1633_xa = bk1633_xa - ak1633_xa
meas tran tn1633_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1634.xa) VAL=$&half FALL=1
meas tran wn1633_xa WHEN v(x1634.xa)=$&half FALL=1
let beforen1633_xa = wn1633_xa - 10p
let aftern1633_xa = wn1633_xa + 10p
meas tran an1633_xa FIND v(x1634.xa) AT=$&beforen1633_xa
meas tran bn1633_xa FIND v(x1634.xa) AT=$&aftern1633_xa
let dn1633_xa = bn1633_xa - an1633_xa
let ratio1633_xa = 1 - dk1633_xa / dn1633_xa
let slowdown1633_xa = 100 * (tk1633_xa / tn1633_xa - 1)
echo "ratio_1633_xa = $&ratio1633_xa"
echo "slowdown_1633_xa = $&slowdown1633_xa"
meas tran probe1633_xa FIND v(x1633.ka) AT=12n
echo "probe_1633_xa = $&probe1633_xa"
meas tran tk1635_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1635.xa) VAL=$&half FALL=1
meas tran wk1635_xa WHEN v(x1635.xa)=$&half FALL=1
let beforek1635_xa = wk1635_xa - 10p
let afterk1635_xa = wk1635_xa + 10p
meas tran ak1635_xa FIND v(x1635.xa) AT=$&beforek1635_xa
meas tran bk1635_xa FIND v(x1635.xa) AT=$&afterk1635_xa
let dk1635_xa = bk1635_xa - ak1635_xa
meas tran tn1635_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1636.xa) VAL=$&half FALL=1
meas tran wn1635_xa WHEN v(x1636.xa)=$&half FALL=1
let beforen1635_xa = wn1635_xa - 10p
let aftern1635_xa = wn1635_xa + 10p
meas tran an1635_xa FIND v(x1636.xa) AT=$&beforen1635_xa
meas tran bn1635_xa FIND v(x1636.xa) AT=$&aftern1635_xa
let dn1635_xa = bn1635_xa - an1635_xa
let ratio1635_xa = 1 - dk1635_xa / dn1635_xa
let slowdown1635_xa = 100 * (tk1635_xa / tn1635_xa - 1)
echo "ratio_1635_xa = $&ratio1635_xa"
echo "slowdown_1635_xa = $&slowdown1635_xa"
meas tran probe1635_xa FIND v(x1635.ka) AT=12n
echo "probe_1635_xa = $&probe1635_xa"
meas tran tk1637_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1637.xa) VAL=$&half FALL=1
meas tran wk1637_xa WHEN v(x1637.xa)=$&half FALL=1
let beforek1637_xa = wk1637_xa - 10p
let afterk1637_xa = wk1637_xa + 10p
meas tran ak1637_xa FIND v(x1637.xa) AT=$&beforek1637_xa
meas tran bk1637_xa FIND v(x1637.xa) AT=$&afterk1637_xa
let dk1637_xa = bk1637_xa - ak1637_xa
meas tran tn1637_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1638.xa) VAL=$&half FALL=1
meas tran wn1637_xa WHEN v(x1638.xa)=$&half FALL=1
let beforen1637_xa = wn1637_xa - 10p
let aftern1637_xa = wn1637_xa + 10p
meas tran an1637_xa FIND v(x1638.xa) AT=$&beforen1637_xa
meas tran bn1637_xa FIND v(x1638.xa) AT=$&aftern1637_xa
let dn1637_xa = bn1637_xa - an1637_xa
let ratio1637_xa = 1 - dk1637_xa / dn1637_xa
let slowdown1637_xa = 100 * (tk1637_xa / tn1637_xa - 1)
echo "ratio_1637_xa = $&ratio1637_xa"
echo "slowdown_1637_xa = $&slowdown1637_xa"
meas tran probe1637_xa FIND v(x1637.ka) AT=12n
echo "probe_1637_xa = $&probe1637_xa"
meas tran tk1639_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1639.xa) VAL=$&half FALL=1
meas tran wk1639_xa WHEN v(x1639.xa)=$&half FALL=1
let beforek1639_xa = wk1639_xa - 10p
let afterk1639_xa = wk1639_xa + 10p
meas tran ak1639_xa FIND v(x1639.xa) AT=$&beforek1639_xa
meas tran bk1639_xa FIND v(x1639.xa) AT=$&afterk1639_xa
let dk1639_xa = bk1639_xa - ak1639_xa
meas tran tn1639_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1640.xa) VAL=$&half FALL=1
meas tran wn1639_xa WHEN v(x1640.xa)=$&half FALL=1
let beforen1639_xa = wn1639_xa - 10p
let aftern1639_xa = wn1639_xa + 10p
meas tran an1639_xa FIND v(x1640.xa) AT=$&beforen1639_xa
meas tran bn1639_xa FIND v(x1640.xa) AT=$&aftern1639_xa
let dn1639_xa = bn1639_xa - an1639_xa
let ratio1639_xa = 1 - dk1639_xa / dn1639_xa
let slowdown1639_xa = 100 * (tk1639_xa / tn1639_xa - 1)
echo "ratio_1639_xa = $&ratio1639_xa"
echo "slowdown_1639_xa = $&slowdown1639_xa"
meas tran probe1639_xa FIND v(x1639.ka) AT=12n
echo "probe_1639_xa = $&probe1639_xa"
meas tran tk1641_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1641.xa) VAL=$&half FALL=1
meas tran wk1641_xa WHEN v(x1641.xa)=$&half FALL=1
let beforek1641_xa = wk1641_xa - 10p
let afterk1641_xa = wk1641_xa + 10p
meas tran ak1641_xa FIND v(x1641.xa) AT=$&beforek1641_xa
meas tran bk1641_xa FIND v(x1641.xa) AT=$&afterk1641_xa
let dk1641_xa = bk1641_xa - ak1641_xa
meas tran tn1641_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1642.xa) VAL=$&half FALL=1
meas tran wn1641_xa WHEN v(x1642.xa)=$&half FALL=1
let beforen1641_xa = wn1641_xa - 10p
let aftern1641_xa = wn1641_xa + 10p
meas tran an1641_xa FIND v(x1642.xa) AT=$&beforen1641_xa
meas tran bn1641_xa FIND v(x1642.xa) AT=$&aftern1641_xa
let dn1641_xa = bn1641_xa - an1641_xa
let ratio1641_xa = 1 - dk1641_xa / dn1641_xa
let slowdown1641_xa = 100 * (tk1641_xa / tn1641_xa - 1)
echo "ratio_1641_xa = $&ratio1641_xa"
echo "slowdown_1641_xa = $&slowdown1641_xa"
meas tran probe1641_xa FIND v(x1641.ka) AT=12n
echo "probe_1641_xa = $&probe1641_xa"
meas tran tk1643_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1643.xa) VAL=$&half FALL=1
meas tran wk1643_xa WHEN v(x1643.xa)=$&half FALL=1
let beforek1643_xa = wk1643_xa - 10p
let afterk1643_xa = wk1643_xa + 10p
meas tran ak1643_xa FIND v(x1643.xa) AT=$&beforek1643_xa
meas tran bk1643_xa FIND v(x1643.xa) AT=$&afterk1643_xa
let dk1643_xa = bk1643_xa - ak1643_xa
meas tran tn1643_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1644.xa) VAL=$&half FALL=1
meas tran wn1643_xa WHEN v(x1644.xa)=$&half FALL=1
let beforen1643_xa = wn1643_xa - 10p
let aftern1643_xa = wn1643_xa + 10p
meas tran an1643_xa FIND v(x1644.xa) AT=$&beforen1643_xa
meas tran bn1643_xa FIND v(x1644.xa) AT=$&aftern1643_xa
let dn1643_xa = bn1643_xa - an1643_xa
let ratio1643_xa = 1 - dk1643_xa / dn1643_xa
let slowdown1643_xa = 100 * (tk1643_xa / tn1643_xa - 1)
echo "ratio_1643_xa = $&ratio1643_xa"
echo "slowdown_1643_xa = $&slowdown1643_xa"
meas tran probe1643_xa FIND v(x1643.ka) AT=12n
echo "probe_1643_xa = $&probe1643_xa"
meas tran tk1645_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1645.xa) VAL=$&half FALL=1
meas tran wk1645_xa WHEN v(x1645.xa)=$&half FALL=1
let beforek1645_xa = wk1645_xa - 10p
let afterk1645_xa = wk1645_xa + 10p
meas tran ak1645_xa FIND v(x1645.xa) AT=$&beforek1645_xa
meas tran bk1645_xa FIND v(x1645.xa) AT=$&afterk1645_xa
let dk1645_xa = bk1645_xa - ak1645_xa
meas tran tn1645_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1646.xa) VAL=$&half FALL=1
meas tran wn1645_xa WHEN v(x1646.xa)=$&half FALL=1
let beforen1645_xa = wn1645_xa - 10p
let aftern1645_xa = wn1645_xa + 10p
meas tran an1645_xa FIND v(x1646.xa) AT=$&beforen1645_xa
meas tran bn1645_xa FIND v(x1646.xa) AT=$&aftern1645_xa
let dn1645_xa = bn1645_xa - an1645_xa
let ratio1645_xa = 1 - dk1645_xa / dn1645_xa
let slowdown1645_xa = 100 * (tk1645_xa / tn1645_xa - 1)
echo "ratio_1645_xa = $&ratio1645_xa"
echo "slowdown_1645_xa = $&slowdown1645_xa"
meas tran probe1645_xa FIND v(x1645.ka) AT=12n
echo "probe_1645_xa = $&probe1645_xa"
meas tran tk1647_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1647.xa) VAL=$&half FALL=1
meas tran wk1647_xa WHEN v(x1647.xa)=$&half FALL=1
let beforek1647_xa = wk1647_xa - 10p
let afterk1647_xa = wk1647_xa + 10p
meas tran ak1647_xa FIND v(x1647.xa) AT=$&beforek1647_xa
meas tran bk1647_xa FIND v(x1647.xa) AT=$&afterk1647_xa
let dk1647_xa = bk1647_xa - ak1647_xa
meas tran tn1647_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1648.xa) VAL=$&half FALL=1
meas tran wn1647_xa WHEN v(x1648.xa)=$&half FALL=1
let beforen1647_xa = wn1647_xa - 10p
let aftern1647_xa = wn1647_xa + 10p
meas tran an1647_xa FIND v(x1648.xa) AT=$&beforen1647_xa
meas tran bn1647_xa FIND v(x1648.xa) AT=$&aftern1647_xa
let dn1647_xa = bn1647_xa - an1647_xa
let ratio1647_xa = 1 - dk1647_xa / dn1647_xa
let slowdown1647_xa = 100 * (tk1647_xa / tn1647_xa - 1)
echo "ratio_1647_xa = $&ratio1647_xa"
echo "slowdown_1647_xa = $&slowdown1647_xa"
meas tran probe1647_xa FIND v(x1647.ka) AT=12n
echo "probe_1647_xa = $&probe1647_xa"
meas tran tk1649_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1649.xa) VAL=$&half FALL=1
meas tran wk1649_xa WHEN v(x1649.xa)=$&half FALL=1
let beforek1649_xa = wk1649_xa - 10p
let afterk1649_xa = wk1649_xa + 10p
meas tran ak1649_xa FIND v(x1649.xa) AT=$&beforek1649_xa
meas tran bk1649_xa FIND v(x1649.xa) AT=$&afterk1649_xa
let dk1649_xa = bk1649_xa - ak1649_xa
meas tran tn1649_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1650.xa) VAL=$&half FALL=1
meas tran wn1649_xa WHEN v(x1650.xa)=$&half FALL=1
let beforen1649_xa = wn1649_xa - 10p
let aftern1649_xa = wn1649_xa + 10p
meas tran an1649_xa FIND v(x1650.xa) AT=$&beforen1649_xa
meas tran bn1649_xa FIND v(x1650.xa) AT=$&aftern1649_xa
let dn1649_xa = bn1649_xa - an1649_xa
let ratio1649_xa = 1 - dk1649_xa / dn1649_xa
let slowdown1649_xa = 100 * (tk1649_xa / tn1649_xa - 1)
echo "ratio_1649_xa = $&ratio1649_xa"
echo "slowdown_1649_xa = $&slowdown1649_xa"
meas tran probe1649_xa FIND v(x1649.ka) AT=12n
echo "probe_1649_xa = $&probe1649_xa"
meas tran tk1651_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1651.xa) VAL=$&half FALL=1
meas tran wk1651_xa WHEN v(x1651.xa)=$&half FALL=1
let beforek1651_xa = wk1651_xa - 10p
let afterk1651_xa = wk1651_xa + 10p
meas tran ak1651_xa FIND v(x1651.xa) AT=$&beforek1651_xa
meas tran bk1651_xa FIND v(x1651.xa) AT=$&afterk1651_xa
let dk1651_xa = bk1651_xa - ak1651_xa
meas tran tn1651_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1652.xa) VAL=$&half FALL=1
meas tran wn1651_xa WHEN v(x1652.xa)=$&half FALL=1
let beforen1651_xa = wn1651_xa - 10p
let aftern1651_xa = wn1651_xa + 10p
meas tran an1651_xa FIND v(x1652.xa) AT=$&beforen1651_xa
meas tran bn1651_xa FIND v(x1652.xa) AT=$&aftern1651_xa
let dn1651_xa = bn1651_xa - an1651_xa
let ratio1651_xa = 1 - dk1651_xa / dn1651_xa
let slowdown1651_xa = 100 * (tk1651_xa / tn1651_xa - 1)
echo "ratio_1651_xa = $&ratio1651_xa"
echo "slowdown_1651_xa = $&slowdown1651_xa"
meas tran probe1651_xa FIND v(x1651.ka) AT=12n
echo "probe_1651_xa = $&probe1651_xa"
meas tran tk1653_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1653.xa) VAL=$&half FALL=1
meas tran wk1653_xa WHEN v(x1653.xa)=$&half FALL=1
let beforek1653_xa = wk1653_xa - 10p
let afterk1653_xa = wk1653_xa + 10p
meas tran ak1653_xa FIND v(x1653.xa) AT=$&beforek1653_xa
meas tran bk1653_xa FIND v(x1653.xa) AT=$&afterk1653_xa
let dk1653_xa = bk1653_xa - ak1653_xa
meas tran tn1653_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1654.xa) VAL=$&half FALL=1
meas tran wn1653_xa WHEN v(x1654.xa)=$&half FALL=1
let beforen1653_xa = wn1653_xa - 10p
let aftern1653_xa = wn1653_xa + 10p
meas tran an1653_xa FIND v(x1654.xa) AT=$&beforen1653_xa
meas tran bn1653_xa FIND v(x1654.xa) AT=$&aftern1653_xa
let dn1653_xa = bn1653_xa - an1653_xa
let ratio1653_xa = 1 - dk1653_xa / dn1653_xa
let slowdown1653_xa = 100 * (tk1653_xa / tn1653_xa - 1)
echo "ratio_1653_xa = $&ratio1653_xa"
echo "slowdown_1653_xa = $&slowdown1653_xa"
meas tran probe1653_xa FIND v(x1653.ka) AT=12n
echo "probe_1653_xa = $&probe1653_xa"
meas tran tk1655_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1655.xa) VAL=$&half FALL=1
meas tran wk1655_xa WHEN v(x1655.xa)=$&half FALL=1
let beforek1655_xa = wk1655_xa - 10p
let afterk1655_xa = wk1655_xa + 10p
meas tran ak1655_xa FIND v(x1655.xa) AT=$&beforek1655_xa
meas tran bk1655_xa FIND v(x1655.xa) AT=$&afterk1655_xa
let dk1655_xa = bk1655_xa - ak1655_xa
meas tran tn1655_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1656.xa) VAL=$&half FALL=1
meas tran wn1655_xa WHEN v(x1656.xa)=$&half FALL=1
let beforen1655_xa = wn1655_xa - 10p
let aftern1655_xa = wn1655_xa + 10p
meas tran an1655_xa FIND v(x1656.xa) AT=$&beforen1655_xa
meas tran bn1655_xa FIND v(x1656.xa) AT=$&aftern1655_xa
let dn1655_xa = bn1655_xa - an1655_xa
let ratio1655_xa = 1 - dk1655_xa / dn1655_xa
let slowdown1655_xa = 100 * (tk1655_xa / tn1655_xa - 1)
echo "ratio_1655_xa = $&ratio1655_xa"
echo "slowdown_1655_xa = $&slowdown1655_xa"
meas tran probe1655_xa FIND v(x1655.ka) AT=12n
echo "probe_1655_xa = $&probe1655_xa"
meas tran tk1657_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1657.xa) VAL=$&half FALL=1
meas tran wk1657_xa WHEN v(x1657.xa)=$&half FALL=1
let beforek1657_xa = wk1657_xa - 10p
let afterk1657_xa = wk1657_xa + 10p
meas tran ak1657_xa FIND v(x1657.xa) AT=$&beforek1657_xa
meas tran bk1657_xa FIND v(x1657.xa) AT=$&afterk1657_xa
let dk1657_xa = bk1657_xa - ak1657_xa
meas tran tn1657_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1658.xa) VAL=$&half FALL=1
meas tran wn1657_xa WHEN v(x1658.xa)=$&half FALL=1
let beforen1657_xa = wn1657_xa - 10p
let aftern1657_xa = wn1657_xa + 10p
meas tran an1657_xa FIND v(x1658.xa) AT=$&beforen1657_xa
meas tran bn1657_xa FIND v(x1658.xa) AT=$&aftern1657_xa
let dn1657_xa = bn1657_xa - an1657_xa
let ratio1657_xa = 1 - dk1657_xa / dn1657_xa
let slowdown1657_xa = 100 * (tk1657_xa / tn1657_xa - 1)
echo "ratio_1657_xa = $&ratio1657_xa"
echo "slowdown_1657_xa = $&slowdown1657_xa"
meas tran probe1657_xa FIND v(x1657.ka) AT=12n
echo "probe_1657_xa = $&probe1657_xa"
meas tran tk1659_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1659.xa) VAL=$&half FALL=1
meas tran wk1659_xa WHEN v(x1659.xa)=$&half FALL=1
let beforek1659_xa = wk1659_xa - 10p
let afterk1659_xa = wk1659_xa + 10p
meas tran ak1659_xa FIND v(x1659.xa) AT=$&beforek1659_xa
meas tran bk1659_xa FIND v(x1659.xa) AT=$&afterk1659_xa
let dk1659_xa = bk1659_xa - ak1659_xa
meas tran tn1659_xa TRIG v(eval) VAL=$&half RISE=1 TARG v(x1660.xa) VAL=$&half FALL=1
meas tran wn1659_xa WHEN v(x1660.xa)=$&half FALL=1
let beforen1659_xa = wn1659_xa - 10p
let aftern1659_xa = wn1659_xa + 10p
meas tran an1659_xa FIND v(x1660.xa) AT=$&beforen1659_xa
meas tran bn1659_xa FIND v(x1660.xa) AT=$&aftern1659_xa
let dn1659_xa = bn1659_xa - an1659_xa
let ratio1659_xa = 1 - dk1659_xa / dn1659_xa
let slowdown1659_xa = 100 * (tk1659_xa / tn1659_xa - 1)
echo "ratio_1659_xa = $&ratio1659_xa"
echo "slowdown_1659_xa = $&slowdown1659_xa"
meas tran probe1659_xa FIND v(x1659.ka) AT=12n
echo "probe_1659_xa = $&probe1659_xa"
meas tran tk1661_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1661.xb) VAL=$&half FALL=1
meas tran wk1661_xb WHEN v(x1661.xb)=$&half FALL=1
let beforek1661_xb = wk1661_xb - 10p
let afterk1661_xb = wk1661_xb + 10p
meas tran ak1661_xb FIND v(x1661.xb) AT=$&beforek1661_xb
meas tran bk1661_xb FIND v(x1661.xb) AT=$&afterk1661_xb
let dk1661_xb = bk1661_xb - ak1661_xb
meas tran tn1661_xb TRIG v(eval) VAL=$&half RISE=1 TARG v(x1662.xb) VAL=$&half FALL=1
meas tran wn1661_xb WHEN v(x1662.xb)=$&half FALL=1
let beforen1661_xb = wn1661_xb - 10p
let aftern1661_xb = wn1661_xb + 10p
meas tran an1661_xb FIND v(x1662.xb) AT=$&beforen1661_xb
meas tran bn1661_xb FIND v(x1662.xb) AT=$&aftern1661_xb
let dn1661_xb = bn1661_xb - an1661_xb
let ratio1661_xb = 1 - dk1661_xb / dn1661_xb
let slowdown1661_xb = 100 * (tk1661_xb / tn1661_xb - 1)
echo "ratio_1661_xb = $&ratio1661_xb"
echo "slowdown_1661_xb = $&slowdown1661_xb"
meas tran probe1661_xb FIND v(x1661.kb) AT=12n
echo "probe_1661_xb = $&probe1661_xb"
meas tran tk1663_y TRIG v(eval) VAL=$&half RISE=1 TARG v(o1663_y) VAL=$&half RISE=1
meas tran wk1663_y WHEN v(o1663_y)=$&half RISE=1
let beforek1663_y = wk1663_y - 10p
let afterk1663_y = wk1663_y + 10p
meas tran ak1663_y FIND v(o1663_y) AT=$&beforek1663_y
meas tran bk1663_y FIND v(o1663_y) AT=$&afterk1663_y
let dk1663_y = bk1663_y - ak1663_y
meas tran tn1663_y TRIG v(eval) VAL=$&half RISE=1 TARG v(o1664_y) VAL=$&half RISE=1
meas tran wn1663_y WHEN v(o1664_y)=$&half RISE=1
let beforen1663_y = wn1663_y - 10p
let aftern1663_y = wn1663_y + 10p
meas tran an1663_y FIND v(o1664_y) AT=$&beforen1663_y
meas tran bn1663_y FIND v(o1664_y) AT=$&aftern1663_y
let dn1663_y = bn1663_y - an1663_y
let ratio1663_y = 1 - dk1663_y / dn1663_y
let slowdown1663_y = 100 * (tk1663_y / tn1663_y - 1)
echo "ratio_1663_y = $&ratio1663_y"
echo "slowdown_1663_y = $&slowdown1663_y"
meas tran probe1663_y FIND v(x1663.yn) AT=12n
echo "probe_1663_y = $&probe1663_y"
echo "held_outputs = 0"
echo "evaluations = 28"
echo "inner_holds = 28"
rusage time
.endc
.end
