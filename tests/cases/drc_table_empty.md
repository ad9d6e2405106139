# Made-up rule document

This document has no rule table.
