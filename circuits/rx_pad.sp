* Receiver pads and termination

.subckt rx_pad PADP PADN INP INN VTERM VCC VSS

* ESD clamps
XDVCCP VCC PADP VSS diodevdd_2kv
XDVSSP VCC PADP VSS diodevss_2kv
XDVCCN VCC PADN VSS diodevdd_2kv
XDVSSN VCC PADN VSS diodevss_2kv

* pad capacitance
* The kit's bondpad model is empty, so the pad is drawn as MIM. 10.1 um square adds about
* 155 fF to the 55 fF of clamps, termination and feed, for 209 fF a side at tt.
XCPADP PADP VSS cap_cmim w=10.1u l=10.1u
XCPADN PADN VSS cap_cmim w=10.1u l=10.1u

* termination to VTERM
* l = 1.66 um because the two heads add about 7 ohm at w = 10 um (50.1 ohm at tt).
XRTP PADP VTERM VSS rppd w=10u l=1.66u b=0
XRTN PADN VTERM VSS rppd w=10u l=1.66u b=0

* feed to the CTLE input, about 2.7 ohm
XRFP PADP INP VSS rsil w=6u l=1u b=0
XRFN PADN INN VSS rsil w=6u l=1u b=0

* estimated wire load
XCWP INP VSS cparasitic c=5f
XCWN INN VSS cparasitic c=5f

.ends rx_pad
