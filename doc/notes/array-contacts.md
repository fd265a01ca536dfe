# Contacts in the drawn array

The first drawing of dac_array failed DRC in both decks. `signoff run signoff/dac_array.toml --only drc` reported 2,048 KLayout errors (m1.4, first metal enclosure of mcon) and, from Magic's full rules, 8,852 'N-diffusion contact width' and 3,336 'P-tap contact width' errors (licon.1), 8,720 li.5 errors and 396 licon.5a errors.

## Cause

There were three separate faults in the unit cell and the element cell.

- The source, drain and tap mcons were placed in rows over the licon rows but at a different pitch, so each mcon covered part of a licon. Magic keeps both contacts on its local interconnect plane, and a partly covered licon is split into slivers narrower than 0.17 um, which then fail licon.1.
- The contact row helper filled the full 5 um diffusion width with 15 licons, so the outer ones sat 35 nm inside the diffusion edge, where licon.5a needs 40 nm.
- The VBN gate mcons were centred in the 2 um rail with 15 nm left at the ends, where m1.4 needs 30 nm.

## Fix

- Every mcon now sits on local interconnect clear of the licons. The AVSS row is in the gap between the tap and the source, the drain row is above the diffusion, and the gate mcons are to the right of the poly contacts.
- Diffusion contact rows start 0.2 um inside the diffusion.
- The gate mcons are inset by 0.1 um from the rail ends, and the local interconnect encloses every diffusion contact by 80 nm on all sides.

The same command then reported no violation in either deck.
