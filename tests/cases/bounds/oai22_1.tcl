# oai22_1 boundary cases (format: tests/cases/bounds/README.md): the abutment box, the reference's
# device count and Euler minimum (template.inc).
source [file join [file dirname [info script]] template.inc]
