* Behavioural DVCC for the bias-scheme study

* Used only by the study decks, never in a cell or a sign-off configuration.
* X follows XREF + (Y1 - Y2) through one pole and an output resistance, XB
* mirrors it about XREF for the antiphase resistor drive, and Z copies the
* current that leaves X.  Z pushes +Ix into its node when DIR is low
* (decremental) and -Ix when DIR is at VDD (incremental).
.subckt dvcc_macro y1 y2 x xb xref z dir vdd vss
+ rout=1k pole=50meg vos=0 gain_error=0 ioff=0 cin=20f rz=10meg vz=0.9

* input pair load
cy1 y1 vss {cin}
cy2 y2 vss {cin}

* differential input with one pole
bdiff diff vss v={v(y1)-v(y2)+vos}
rpole diff filtered 1k
cpole filtered vss {1/(2*3.14159265*1k*pole)}

* X and XB outputs, current sensed at X
bx xint vss v={v(xref)+v(filtered,vss)}
vxsense xint xsense 0
rx xsense x {rout}
bxb xbint vss v={v(xref)-v(filtered,vss)}
rxb xbint xb {rout}

* Z copy, direction from DIR, with its own output resistance about vz
bz vss z i={(1+gain_error)*i(vxsense)*(v(dir,vss) > 0.5*v(vdd,vss) ? -1 : 1)+ioff}
rzout z zref {rz}
vzref zref vss {vz}
.ends dvcc_macro
