gestep
======

gestep is a library of thick-oxide standard cells for IHP SG13G2 and the
Python package that generates them. These pages describe the row template,
the placer and the findings that shaped the design.

.. toctree::
   :maxdepth: 1

   template
   placer
   shifters
   design_review
   characterisation
   reports/placer
   reports/sizing
   reports/shifters
   reports/standby
   reports/leakage
   block
