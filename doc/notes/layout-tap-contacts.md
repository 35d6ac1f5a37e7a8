# Layout: tap contacts and mcon in one strip

The first tap strips painted the tap contact (`nsc`, `psc`) and `mcon` over the same rectangle under each rail. Magic does not stack these two contact types, and the GDS it wrote had broken licon shapes: the kit's deck reported licon width, spacing and shape errors and licons over both poly and diffusion along both rails.

`rows::tap` now paints the tap contact and the `mcon` as two strips side by side on one li strip 0.66 µm tall, with the li running 0.1 µm past the contact strip at each end for the li.5 enclosure.
