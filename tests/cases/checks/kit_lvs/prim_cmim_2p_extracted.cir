* case of the kit LVS agreement check: the extraction that the deck would write for prim_cmim_2p, in the form it
* writes for the kit's rfcmim PCell (the deck names the device rfcmim)

.SUBCKT prim_cmim_2p sub top bottom
C$1 top bottom sub rfcmim w=18.205u l=18.205u A=331.422025p P=72.82u m=1 wfeed=2u
C$2 top bottom sub rfcmim w=18.205u l=18.205u A=331.422025p P=72.82u m=1 wfeed=2u
C$3 top bottom sub rfcmim w=18.205u l=18.205u A=331.422025p P=72.82u m=1 wfeed=2u
C$4 top bottom sub rfcmim w=18.205u l=18.205u A=331.422025p P=72.82u m=1 wfeed=2u
.ENDS prim_cmim_2p
