# Density bench failed to load once it chose its logic view

## What failed

The density bench picks pbx_top or pbx_top_xspice with `.if (1==transistor_logic)`. With the `.if`
in the deck, ngspice stopped while loading the kit at every corner the project uses, on 89
undefined parameters of the metal, poly and RDL capacitor models and the RDL resistor model
(cl1d, cm1d, crdlm5, rrdl, tol_rdl and the like).

## Cause

ngspice drops the models that no instance uses before it evaluates their parameters, but not in a
deck that holds `.if`, because it cannot tell which branch will be kept. The combined sky130 models
(`models_capacitors.spice`) then load every model, and none of the kit's parameter files of that
set defines those 89 names. Only the older per-corner parameter files of the kit define them, and
those files also redefine every transistor parameter, so they cannot be included beside the
combined models. No kit subcircuit instantiates these models.

Another way to choose the view was looked for and not found. A bench has one deck, and signoff sees
a row's parameter in the deck only after an `=` or in braces, so the choice has to stay inside the
deck.

## Fix

The deck sets the 89 parameters to 0 in one `.param` block beside the `.if`. They only let the
unused models load and reach no device. A kit that defines them, or an ngspice that keeps dropping
unused models under `.if`, would make the block unnecessary. Because it is a fixed list, a kit
update that adds another such model will stop the deck with the same message, naming the
parameter.
