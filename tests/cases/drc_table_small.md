|Rule                      |Description                                     |Value (um)    |
|--------------------------|------------------------------------------------|--------------|
| Len.a                    | made-up length, also in the small DRC data     | 0.09         |
| Len.c1                   | made-up end cap (Note 1)                       | 0.05         |
| Dash.g                   | made-up rule without a value                   | -            |
| Word.b                   | made-up rule with a garbled value              | 0.0x5        |

Note 1: a line outside the table | with a bar | is not a row.
