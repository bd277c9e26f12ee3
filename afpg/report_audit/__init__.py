"""The committed reports held to the files their figures come from, apart
from the code that writes them (afpg.report, afpg.conventional_report): a
fault in that code agrees with itself when a report is only compared with a
fresh copy, so each figure is read back from the Markdown and held to its
source here, with readers of their own.

- reports/cells.md (afpg.report_audit.cells): to each cell's LEF macro and
  schematic, and the static equivalents to the kit LEF's SIZE lines.
- reports/conventional.md (afpg.report_audit.conventional): to the largest
  entry of each constraint table of the cells' Liberty files, and the Fig. 8
  table to build/sharing/<corner>.json.

A printed figure states its source when it lies within half a unit of its
last printed place (afpg.report_audit.markdown.states). Both report modules
run their audit before they write or compare a report.
"""
