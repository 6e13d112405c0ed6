# Slots beside the wide bottom plates

When each bottom plate was first run west to cover the row lines, the slot left in each gap was 0.3 um, and
Magic's full DRC reported 86 errors of met3.3d: metal3 wider than 3 um needs 0.4 um to other metal3. The
plates with their extensions are more than 3 um wide, although each cut of metal3 alone looks narrow. The
risers of D0 to D3 were also 0.21 um from the westmost extension.

Fix: the gap between units grew from 3.8 to 3.9 um, which gives 0.4 um slots, and the risers moved 0.3 um
west. Magic's full DRC and the KLayout deck then find no error.
