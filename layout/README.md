# Layout (not drawn yet)

The drawn core of the Susmon specification, section 6, and the Susmon architecture, section 7 (one Magic
Tcl script: common-centroid input pair with dummies, interdigitated mirror load, Rf as unit strips with
dummies, MIM capacitors, guard rings, ports labelled on metal) is not drawn yet; signoff/pending lists it
(`layout`). Until it is, every row is judged on the schematic with estimated wire loads.
