# Tap contacts without local interconnect overlap

The substrate ring around the input pairs, the inverters' tap and the two tap rails were first drawn as
contact strips with local interconnect only over the contacts. Magic's full DRC reported li.5 at every end
and corner of those strips, because li must overlap a diffusion contact by 0.08 um in one direction.

Fix: every tap strip is drawn as li grown by 0.08 um around the contact, with the contact and mcon over it.
