| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
