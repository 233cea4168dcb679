* well diode of round figures, laid out as the kit's ddnwpsub
.subckt ddnwpsub NWell bn
.params
+l=3u
+w=3u
+ab=(w*l)
+pb=(w+l)*2
+xd=0
+mf=1
+scaling=1e-6
+xds=xd/scaling
+pbs=pb/scaling
+abus=ab/(scaling*scaling)

douter bn NWell dsub_mod area=mf*abus pj=0
.if (xds<0.6)
   douteredge bn NWell dsubedge_mod area=mf*pbs pj=mf*pbs
.endif
dcorner bn NWell corner_mod area=1.0e-10 pj=mf*10
dbottom bn NWell bottom_mod area=mf*abus pj=mf*pbs

.model dsub_mod d tnom=27 level=1
+is=1e-18
+n=1.01

.model dsubedge_mod d tnom=27 level=1
+is=1e-18
+jsw=1e-18

.model corner_mod d tnom=27 level=1
+jsw=1e-25
+cjsw='(300-120*xds)*1e-18'
+mjsw=0.5
+php='1/(1+xdist)'

.model bottom_mod d tnom=27 level=1
+cj=100e-18
+mj=0.5
+vj=1
+cjsw=200e-18
+mjsw=0.25
+php=3
.ends ddnwpsub
